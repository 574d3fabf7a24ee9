# ----------------------------------------------------------------------
# test_results_tables.py
# Known-answer tests of the results table generator
# ----------------------------------------------------------------------
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import results_tables  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
RUN = os.path.join(CASES, "results_run")
CONFIG = "tests/cases/results.toml"


def test_rows_of_a_known_run():
    lines = results_tables.table_rows(results_tables.read_rows(CONFIG), results_tables.read_values(RUN),
                                      results_tables.read_verdicts(RUN)[0], results_tables.core_views(RUN))
    assert lines == [
        ["gain_row", "at least 9", "dB", "10.5", "9.25", "12", "11", "", "extracted layout", "pass"],
        ["spread_row", "at least 9", "dB", "", "", "", "", "9.75 to 11.5 (3)", "extracted layout", "pass"],
        ["noise_row", "at most 5", "nV", "7", "", "", "", "", "schematic", "pending"]]


def test_a_named_source_comes_before_the_netlist_view():
    views = {"bench": "extracted"}
    assert results_tables.source_text("bench", views, {"bench": "model"}) == "model (extracted layout)"
    assert results_tables.source_text("logic", views, {"logic": "model"}) == "model"
    assert results_tables.source_text("bench", views, {}) == "extracted layout"
    assert results_tables.source_text("amp", views, {}) == "schematic"


def test_core_view_of_each_bench():
    views = results_tables.core_views(RUN)
    assert views["bench"] == "extracted"
    assert views["noise"] == "schematic"
    assert "wake" not in views


def test_readme_block_is_replaced(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"intro\n{results_tables.README_START}\nold\n{results_tables.README_END}\nafter\n")
    datasheet = tmp_path / "results.rst"
    code = results_tables.main(["--run", f"{CONFIG}={RUN}", "--label", "test run",
                                "--readme", str(readme), "--datasheet", str(datasheet)])
    assert code == 0
    text = readme.read_text()
    assert "\nold\n" not in text and text.startswith("intro\n") and text.endswith("after\n")
    assert "| gain_row | at least 9 | dB | 10.5 | 9.25 | 12 | 11 |" in text
    assert "verdict OPEN, test run" in text
    assert datasheet.read_text().startswith(".. Written by tools/results_tables.py")


def test_missing_markers_fail(tmp_path, capsys):
    readme = tmp_path / "README.md"
    readme.write_text("no markers\n")
    code = results_tables.main(["--run", f"{CONFIG}={RUN}", "--label", "x", "--readme", str(readme),
                                "--datasheet", str(tmp_path / "r.rst")])
    assert code == 1 and "markers" in capsys.readouterr().err


def test_garbled_or_missing_values_fail(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    values = tmp_path / "run" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("9.25", "nine"))
    with pytest.raises(results_tables.ResultsError, match="line 3"):
        results_tables.read_values(str(tmp_path / "run"))
    values.unlink()
    with pytest.raises(results_tables.ResultsError, match="cannot read"):
        results_tables.read_values(str(tmp_path / "run"))
    (tmp_path / "run" / "report.json").write_text("{}")
    with pytest.raises(results_tables.ResultsError, match="no spec items"):
        results_tables.read_verdicts(str(tmp_path / "run"))


def test_bench_figures_by_corner():
    figures = results_tables.read_figures(RUN, "wake", ["t_wake_us"])
    assert figures == {"t_wake_us": {"tt": 2.5, "ss_hot": 3.25}}
    assert results_tables.figure_rows("wake", figures) == [["wake.t_wake_us", "2.5", "3.25", "", ""]]


def test_missing_bench_figure_fails():
    with pytest.raises(results_tables.ResultsError, match="no number t_settle_us"):
        results_tables.read_figures(RUN, "wake", ["t_settle_us"])
    with pytest.raises(results_tables.ResultsError, match="no corner"):
        results_tables.read_figures(RUN, "pd", ["i_pd_na"])
