# ----------------------------------------------------------------------
# test_burst_area.py
# Known-answer tests of the burst responsivity figure
# ----------------------------------------------------------------------
import math
import os
import subprocess
import sys

import pytest

TOOLS = os.path.join(os.path.dirname(__file__), "..", "tools")
sys.path.insert(0, TOOLS)
import burst_area  # noqa: E402
import figures  # noqa: E402
from test_figures import write_table  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
NAMES = ["time", "out", "vref", "ready", "rf", "i_emitter"]

# Burst of 40 cycles at 2 GHz, 3 us after ready, into a first-order baseband
START, LENGTH, FREQUENCY = 4e-6, 20e-9, 2e9
POWER, TRANSIMPEDANCE, TAU = 100e-9, 1.0e6, 0.5e-6
RECTIFIED, REST_OUT, REST_EMITTER = 450e-9, 0.15, 10e-6


def rectified(moment, rise):
    """Rectified current, rising to RECTIFIED with time constant rise from the burst start."""
    if not START < moment <= START + LENGTH:
        return 0.0
    return RECTIFIED * (1 - math.exp(-(moment - START) / rise)) if rise else RECTIFIED


def excursion(moment, sign):
    """out - vref less its rest value, for a current pulse through one pole."""
    height = sign * TRANSIMPEDANCE * RECTIFIED
    if moment <= START:
        return 0.0
    if moment <= START + LENGTH:
        return height * (1 - math.exp(-(moment - START) / TAU))
    return height * (1 - math.exp(-LENGTH / TAU)) * math.exp(-(moment - START - LENGTH) / TAU)


def burst_rows(stop=12e-6, sign=1.0, rise=0.0, drift=0.0, ready_at=1e-6, rf_from=START):
    """2 ns steps at baseband and 25 ps steps in the burst, with the RF
    current on Q1's emitter and out drifting by drift volts a second. The
    current falls within 1 ps at the burst end, so that the charge after it
    is no sampling artefact."""
    moments = [index * 2e-9 for index in range(int(START / 2e-9))]
    moments += [START + index * 25e-12 for index in range(int(LENGTH / 25e-12))]
    moments += [START + LENGTH, START + LENGTH + 1e-12]
    moments += [START + LENGTH + index * 2e-9 for index in range(1, int((stop - START - LENGTH) / 2e-9) + 1)]
    rows = []
    for moment in moments:
        burst = rf_from <= moment < rf_from + LENGTH
        rf = 6.32e-3 * math.sin(2 * math.pi * FREQUENCY * (moment - rf_from)) if burst else 0.0
        ripple = 20e-6 * math.sin(2 * math.pi * FREQUENCY * (moment - START)) if rectified(moment, 0.0) else 0.0
        out = 1.4 + REST_OUT + excursion(moment, sign) + drift * moment
        ready = 1.2 if moment >= ready_at else 0.0
        rows.append([moment, out, 1.4, ready, rf, REST_EMITTER + rectified(moment, rise) + ripple])
    return rows


def figures_of(tmp_path, rows, names=NAMES, **options):
    table = figures.read_table(write_table(tmp_path / "main.txt", names, rows))
    return burst_area.burst_figures(table, START, LENGTH, POWER, **options)


def test_area_of_a_one_pole_response(tmp_path):
    result = figures_of(tmp_path, burst_rows())
    assert result["resp_mvw"] == pytest.approx(TRANSIMPEDANCE * RECTIFIED / POWER / 1e6, rel=0.002)
    assert result["zt_kohm"] == pytest.approx(TRANSIMPEDANCE / 1e3, rel=0.002)
    assert result["out_rest_mv"] == pytest.approx(REST_OUT * 1e3, rel=1e-6)
    assert result["out_peak_mv"] == pytest.approx(450 * (1 - math.exp(-LENGTH / TAU)), rel=0.002)
    assert abs(result["out_tail_pct"]) < 0.01
    assert result["ready_to_burst_us"] == pytest.approx(3.0, abs=0.002)
    assert (result["burst_start_us"], result["burst_ns"]) == pytest.approx((4.0, 20.0))


def test_inverted_response_is_negative(tmp_path):
    result = figures_of(tmp_path, burst_rows(sign=-1.0))
    assert result["resp_mvw"] == pytest.approx(-4.5, rel=0.002)


def test_cut_settling_reads_low(tmp_path):
    # Two time constants after the burst leave exp(-2) of the settling's area out.
    result = figures_of(tmp_path, burst_rows(), stop=START + LENGTH + 2 * TAU)
    settling = TAU * (1 - math.exp(-LENGTH / TAU))
    assert result["resp_mvw"] == pytest.approx(4.5 * (1 - settling / LENGTH * math.exp(-2)), rel=0.002)
    assert result["out_tail_pct"] == pytest.approx(100 * math.exp(-2), rel=0.005)


def test_rectified_current_early_and_late(tmp_path):
    # Rising with 1 ns from the burst start, the first ns averages exp(-1) of
    # the settled current, and the last 5 ns hold all of it.
    result = figures_of(tmp_path, burst_rows(rise=1e-9))
    early = RECTIFIED * math.exp(-1)
    assert result["i_rect_first_na"] == pytest.approx(early * 1e9, rel=0.01)
    assert result["i_rect_last_na"] == pytest.approx(RECTIFIED * 1e9, rel=0.002)
    assert result["i_rect_ratio"] == pytest.approx(math.exp(-1), rel=0.01)


def test_drift_before_the_burst(tmp_path):
    # 1 uV a microsecond over the 8 us after the start adds 32 pV s to an area of 9 nV s.
    result = figures_of(tmp_path, burst_rows(drift=1.0), stop=12e-6)
    assert result["out_drift_pct"] == pytest.approx(100 * 32e-12 / 9e-9, rel=0.01)
    assert result["resp_mvw"] == pytest.approx(4.5 * (1 + 32e-12 / 9e-9), rel=0.002)


def test_burst_elsewhere_than_asked_fails(tmp_path):
    with pytest.raises(figures.FigureError, match="RF source runs"):
        figures_of(tmp_path, burst_rows(rf_from=START + 5e-9))


def test_burst_before_ready_fails(tmp_path):
    with pytest.raises(figures.FigureError, match="after the burst"):
        figures_of(tmp_path, burst_rows(ready_at=5e-6))


def test_silent_burst_fails(tmp_path):
    rows = burst_rows()
    for row in rows:
        row[NAMES.index("i_emitter")] = REST_EMITTER
    with pytest.raises(figures.FigureError, match="no rectified current"):
        figures_of(tmp_path, rows)


def test_missing_column_fails(tmp_path):
    names = [name for name in NAMES if name != "i_emitter"]
    rows = [row[:-1] for row in burst_rows()]
    with pytest.raises(figures.FigureError, match="no vector i_emitter"):
        figures_of(tmp_path, rows, names=names)


def arguments(path):
    return [str(path), "--start", "4u", "--length", "20n", "--power", "100n"]


def test_command_line_prints_the_figures(tmp_path, capsys):
    path = write_table(tmp_path / "main.txt", NAMES, burst_rows())
    assert burst_area.main(arguments(path)) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["resp_mvw"]) == pytest.approx(4.5, rel=0.002)


def test_command_line_fails_on_a_missing_column(tmp_path, capsys):
    rows = [row[:-1] for row in burst_rows()]
    path = write_table(tmp_path / "main.txt", NAMES[:-1], rows)
    assert burst_area.main(arguments(path)) == 1
    assert "no vector i_emitter" in capsys.readouterr().err


def test_command_line_fails_on_a_garbled_line(tmp_path, capsys):
    path = write_table(tmp_path / "main.txt", NAMES, burst_rows())
    with open(path) as handle:
        lines = handle.readlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    with open(path, "w") as handle:
        handle.writelines(lines)
    assert burst_area.main(arguments(path)) == 1
    assert "line 501: not a number" in capsys.readouterr().err
    assert burst_area.main(arguments(os.path.join(CASES, "garbled_number.txt"))) == 1


def test_missing_table_exits_with_an_error(tmp_path):
    done = subprocess.run([sys.executable, os.path.join(TOOLS, "burst_area.py"), *arguments(tmp_path / "absent.txt")],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "cannot read" in done.stderr
    assert done.stdout == ""
