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
                                      results_tables.read_verdicts(RUN)[0], results_tables.cell_views(RUN),
                                      benches=results_tables.read_benches(CONFIG))
    mixed = "extracted core with the schematic amplifier"
    assert lines == [
        ["gain_row", "at least 9", "dB", "10.5", "9.25", "12", "11", "", "bench (benches/bench.sp)", mixed, "pass"],
        ["spread_row", "at least 9", "dB", "", "", "", "", "9.75 to 11.5 (3)", "bench (benches/bench.sp)", mixed,
         "pass"],
        ["noise_row", "at most 5", "nV", "7", "", "", "", "", "noise (python3 tools/noise.py)", "schematic core",
         "pending"]]


def test_a_named_source_comes_before_the_netlist_view():
    views = {"bench": {"radiometer_core": "extracted"}}
    assert results_tables.source_text("bench", views, {"bench": "model"}) == "model (extracted core)"
    assert results_tables.source_text("logic", views, {"logic": "model"}) == "model"
    assert results_tables.source_text("bench", views, {}) == "extracted core"
    assert results_tables.source_text("amp", views, {}) == "schematic"


def test_view_text_names_each_block_by_its_view():
    cells = {"level_shifter": "schematic", "radiometer_core": "extracted", "difference_amp": "schematic"}
    assert results_tables.view_text(cells) == "extracted core with the schematic amplifier and level shifters"
    assert results_tables.view_text({"difference_amp": "schematic"}) == "schematic amplifier"
    assert results_tables.view_text({"radiometer_core": "extracted and schematic"}) == "both views of core"
    assert results_tables.view_text({"radiometer_core": "extracted", "difference_amp": "extracted",
                                     "level_shifter": "extracted"}) == "extracted core, amplifier and level shifters"


def test_cell_views_of_each_bench():
    views = results_tables.cell_views(RUN)
    assert views["bench"] == {"radiometer_core": "extracted", "difference_amp": "schematic"}
    assert views["noise"] == {"radiometer_core": "schematic"}
    assert "wake" not in views


def test_bench_without_deck_or_command_fails(tmp_path, monkeypatch):
    config = tmp_path / "broken.toml"
    config.write_text('[[bench]]\nname = "lost"\n')
    monkeypatch.setattr(results_tables, "ROOT", str(tmp_path))
    with pytest.raises(results_tables.ResultsError, match="neither deck nor command"):
        results_tables.read_benches("broken.toml")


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


def test_time_of_a_known_run():
    time = results_tables.read_time(os.path.join(CASES, "results_run.time"))
    assert time == ("results", 7, 1200.5, 3060.0)
    other = ("core", 1, 90.0, 60.0)
    lines = results_tables.time_rows([time, other], {"results": RUN, "core": RUN})
    assert lines[0] == ["results", "7", "20.0", "51.0", "10.0", "1.5"]
    assert lines[-1] == ["all, side by side", "", "20.0", "52.0", "", ""]
    assert results_tables.time_rows([other, time], {"results": RUN, "core": RUN})[-1] == lines[-1]


def test_garbled_or_missing_time_fails(tmp_path):
    with pytest.raises(results_tables.ResultsError, match="no time line"):
        results_tables.read_time(os.path.join(CASES, "garbled_time.txt"))
    with pytest.raises(results_tables.ResultsError, match="cannot read"):
        results_tables.read_time(str(tmp_path / "none.time"))
    with pytest.raises(results_tables.ResultsError, match="names no given run"):
        results_tables.time_rows([("other", 1, 1.0, 1.0)], {"results": RUN})
    (tmp_path / "report.json").write_text('{"checks": {"spec": {"items": []}}}')
    with pytest.raises(results_tables.ResultsError, match="seconds"):
        results_tables.group_seconds(str(tmp_path))
