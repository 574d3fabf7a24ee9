# ----------------------------------------------------------------------
# test_figures.py
# Known-answer tests of the whole-channel bench figures
# ----------------------------------------------------------------------
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import figures  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write_table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return str(path)


def exponential_wake(tau, edge, stop, sign=1.0, step=1e-9, ready_delay=0.4e-6, ready_drop=None):
    """out is clamped at 0 V in power-down and rises to vref + 0.15 V as
    1 - exp(-(t - edge - 0.5 us) / tau) after the enable edge. ready rises
    ready_delay after the edge and falls at ready_drop."""
    rows, moment = [], 0.0
    while moment <= stop:
        enable = 1.2 if moment >= edge else 0.0
        precharge = 0.0 if edge + 0.3e-6 <= moment else 1.2
        ready = 1.2 if edge + ready_delay <= moment and (ready_drop is None or moment < ready_drop) else 0.0
        delay = edge + 0.5e-6
        final = 1.4 + 0.15 * sign
        level = final * (1 - math.exp(-(moment - delay) / tau)) if moment > delay else 0.0
        vref = 1.4 + (0.02 if edge + 1e-6 <= moment < edge + 1.1e-6 else 0.0)
        rows.append([moment, enable, precharge, ready, level, vref, 3.3, -100e-6, 1.2, -10e-6])
        moment += step
    return rows


WAKE_NAMES = ["time", "enable", "precharge", "ready", "out", "vref", "vdd_rail", "i_vdd", "vdd_logic_rail", "i_vdd_logic"]


def test_settle_time_of_an_exponential(tmp_path):
    tau = 0.3e-6
    table = figures.read_table(write_table(tmp_path / "wake.txt", WAKE_NAMES, exponential_wake(tau, 1e-6, 12e-6)))
    result = figures.wake_figures(table, 0.6, 0.01, 10.0, 2.0, 1, 0.3)
    assert result["wake_valid"] == 1

    # 1% of the whole step from 0 V for the wake, 1% of the 150 mV offset for the detectors
    assert result["t_wake_us"] == pytest.approx(0.5 + tau * math.log(100) * 1e6, rel=0.01)
    assert result["t_settle_us"] == pytest.approx(0.5 + tau * math.log(1.55 / 0.0015) * 1e6, rel=0.01)
    assert result["out_settled_mv"] == pytest.approx(150, rel=0.001)
    assert result["t_ready_us"] == pytest.approx(0.4, abs=0.002)
    assert result["out_after_ready_us"] == pytest.approx(result["t_wake_us"] - 0.4, abs=0.002)
    assert result["t_release_us"] == pytest.approx(0.3, abs=0.002)
    assert result["vref_excursion_mv"] == pytest.approx(20, rel=0.001)


def bumped_wake(tmp_path, column, size, start, stop):
    """Wake figures of the exponential wake with a step added to one column between start and stop."""
    rows = exponential_wake(0.3e-6, 1e-6, 12e-6)
    for row in rows:
        row[column] += size if start < row[0] < stop else 0.0
    table = figures.read_table(write_table(tmp_path / "wake.txt", WAKE_NAMES, rows))
    return figures.wake_figures(table, 0.6, 0.01, 10.0, 2.0, 1, 0.3)


def test_wake_ignores_vref_on_the_pin(tmp_path):
    result = bumped_wake(tmp_path, WAKE_NAMES.index("vref"), 0.5, 5e-6, 6e-6)
    assert result["t_wake_us"] == pytest.approx(0.5 + 0.3 * math.log(100), rel=0.01)


def test_late_step_on_the_pin_counts(tmp_path):
    result = bumped_wake(tmp_path, WAKE_NAMES.index("out"), 0.05, 4e-6, 4.5e-6)
    assert result["t_wake_us"] == pytest.approx(3.5, abs=0.01)


def test_active_power_of_known_currents(tmp_path):
    table = figures.read_table(write_table(tmp_path / "wake.txt", WAKE_NAMES, exponential_wake(0.3e-6, 1e-6, 12e-6)))
    result = figures.wake_figures(table, 0.6, 0.01, 10.0, 2.0, 1, 0.3)
    assert result["p_active_mw"] == pytest.approx(3.3 * 0.1 + 1.2 * 0.01, rel=1e-6)


def test_wake_fails_on_the_wrong_sign(tmp_path):
    table = figures.read_table(write_table(tmp_path / "wake.txt", WAKE_NAMES,
                                           exponential_wake(0.3e-6, 1e-6, 12e-6, sign=-1.0)))
    result = figures.wake_figures(table, 0.6, 0.01, 10.0, 2.0, 1, 0.3)
    assert result["wake_valid"] == 0
    assert (result["t_wake_us"], result["t_settle_us"]) == (10.0, 10.0)
    assert result["out_settled_mv"] == pytest.approx(-150, rel=0.001)


def test_wake_fails_on_a_railed_output(tmp_path):
    rows = exponential_wake(0.3e-6, 1e-6, 12e-6)
    for row in rows:
        row[4] = 3.0 if row[0] > 2e-6 else row[4]
    table = figures.read_table(write_table(tmp_path / "wake.txt", WAKE_NAMES, rows))
    result = figures.wake_figures(table, 0.6, 0.01, 10.0, 2.0, 1, 0.3)
    assert (result["wake_valid"], result["t_wake_us"]) == (0, 10.0)


# ----------------------------------------------------------------------
# out at the rise of ready
# ----------------------------------------------------------------------
def ready_wake(tmp_path, **options):
    rows = exponential_wake(0.3e-6, 1e-6, 12e-6, **options)
    table = figures.read_table(write_table(tmp_path / "wake.txt", WAKE_NAMES, rows))
    return figures.wake_figures(table, 0.6, 0.01, 10.0, 2.0, 1, 0.3)


def test_out_at_ready_of_an_exponential(tmp_path):
    # ready 1.0 us after out starts to rise, so exp(-1 / 0.3) of the step is left
    result = ready_wake(tmp_path, ready_delay=1.5e-6)
    assert result["t_ready_us"] == pytest.approx(1.5, abs=0.002)
    assert result["out_at_ready_pct"] == pytest.approx(100 * math.exp(-1.0 / 0.3), rel=0.01)


def test_out_at_ready_before_out_moves_is_the_whole_step(tmp_path):
    assert ready_wake(tmp_path)["out_at_ready_pct"] == pytest.approx(100, rel=1e-3)


def test_out_at_ready_takes_the_rising_edge(tmp_path):
    # A fall of ready after out has settled must not stand in for its rise.
    result = ready_wake(tmp_path, ready_delay=1.5e-6, ready_drop=6e-6)
    assert result["out_at_ready_pct"] == pytest.approx(100 * math.exp(-1.0 / 0.3), rel=0.01)
    assert result["t_ready_us"] == pytest.approx(1.5, abs=0.002)


def test_out_at_ready_fails_without_a_rising_ready(tmp_path):
    with pytest.raises(figures.FigureError, match="no rising crossing"):
        ready_wake(tmp_path, ready_delay=-1e-6, ready_drop=2.5e-6)


def test_out_at_ready_of_an_inverted_output_is_the_whole_step(tmp_path):
    result = ready_wake(tmp_path, sign=-1.0, ready_delay=6e-6)
    assert (result["wake_valid"], result["out_at_ready_pct"]) == (0, 100.0)


def test_out_at_ready_fails_without_ready(tmp_path):
    names = [name for name in WAKE_NAMES if name != "ready"]
    rows = [[value for name, value in zip(WAKE_NAMES, row) if name != "ready"]
            for row in exponential_wake(0.3e-6, 1e-6, 12e-6)]
    table = figures.read_table(write_table(tmp_path / "wake.txt", names, rows))
    with pytest.raises(figures.FigureError, match="no vector ready"):
        figures.wake_figures(table, 0.6, 0.01, 10.0, 2.0, 1, 0.3)


def test_command_line_prints_out_at_ready(tmp_path, capsys):
    path = write_table(tmp_path / "wake.txt", WAKE_NAMES, exponential_wake(0.3e-6, 1e-6, 12e-6, ready_delay=1.5e-6))
    assert figures.main(["wake", path, "--threshold", "0.6", "--expected-sign", "1"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["out_at_ready_pct"]) == pytest.approx(100 * math.exp(-1.0 / 0.3), rel=0.01)
    assert figures.main(["wake", str(tmp_path / "absent.txt"), "--threshold", "0.6", "--expected-sign", "1"]) == 1


# ----------------------------------------------------------------------
# out at the rise of ready against the detector's band
# ----------------------------------------------------------------------
# out rises from 0 V to 1.55 V, 0.15 V above vref, from 0.5 us after the edge
# with a time constant of 0.3 us, and enters the 1.5 mV band at 2.58 us.
def band_pct(ready_delay):
    return 100 * 1.55 * math.exp(-(ready_delay - 0.5e-6) / 0.3e-6) / 0.15


def test_out_at_ready_band_before_the_band(tmp_path):
    result = ready_wake(tmp_path, ready_delay=2.45e-6)
    assert result["t_settle_us"] == pytest.approx(0.5 + 0.3 * math.log(1.55 / 0.0015), rel=0.01)
    assert result["t_ready_us"] < result["t_settle_us"]
    assert result["out_at_ready_band_pct"] == pytest.approx(band_pct(2.45e-6), rel=0.01)
    assert result["out_at_ready_band_pct"] > 1


def test_out_at_ready_band_after_the_band(tmp_path):
    result = ready_wake(tmp_path, ready_delay=2.75e-6)
    assert result["t_ready_us"] > result["t_settle_us"]
    assert result["out_at_ready_band_pct"] == pytest.approx(band_pct(2.75e-6), rel=0.01)
    assert result["out_at_ready_band_pct"] < 1


def test_out_at_ready_band_is_taken_from_the_offset(tmp_path):
    # The offset is a tenth of the step here, so the two figures differ by 1.55 / 0.15.
    result = ready_wake(tmp_path, ready_delay=1.5e-6)
    assert result["out_at_ready_band_pct"] == pytest.approx(band_pct(1.5e-6), rel=0.01)
    assert result["out_at_ready_pct"] == pytest.approx(100 * math.exp(-1.0 / 0.3), rel=0.01)


def test_out_at_ready_band_takes_the_rising_edge(tmp_path):
    result = ready_wake(tmp_path, ready_delay=1.5e-6, ready_drop=6e-6)
    assert result["out_at_ready_band_pct"] == pytest.approx(band_pct(1.5e-6), rel=0.01)


@pytest.mark.parametrize("sign, railed", [(-1.0, False), (1.0, True)])
def test_out_at_ready_band_of_an_output_not_woken(tmp_path, sign, railed):
    rows = exponential_wake(0.3e-6, 1e-6, 12e-6, sign=sign, ready_delay=6e-6)
    for row in rows:
        row[4] = 3.0 if railed and row[0] > 2e-6 else row[4]
    table = figures.read_table(write_table(tmp_path / "wake.txt", WAKE_NAMES, rows))
    result = figures.wake_figures(table, 0.6, 0.01, 10.0, 2.0, 1, 0.3)
    assert (result["wake_valid"], result["out_at_ready_band_pct"]) == (0, 100.0)


def test_command_line_prints_out_at_ready_band(tmp_path, capsys):
    path = write_table(tmp_path / "wake.txt", WAKE_NAMES, exponential_wake(0.3e-6, 1e-6, 12e-6, ready_delay=2.75e-6))
    assert figures.main(["wake", path, "--threshold", "0.6", "--expected-sign", "1"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["out_at_ready_band_pct"]) == pytest.approx(band_pct(2.75e-6), rel=0.01)


def test_crossing_direction():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [1.0, 0.0, 0.0, 1.0, 1.0]
    assert figures.crossing(time, values, 0.5, rising=True) == pytest.approx(2.5)
    assert figures.crossing(time, values, 0.5, rising=False) == pytest.approx(0.5)


def test_late_excursion_counts():
    time = [index * 0.1 for index in range(101)]
    values = [1.0] * 101
    values[70] = 1.5
    assert figures.settle_time(time, values, 0.0, 10.0, 0.01) == pytest.approx(7.1, abs=0.01)
    with pytest.raises(figures.FigureError, match="no width"):
        figures.settle_time(time, values, 0.0, 10.0, 0.0)


def test_window_average_of_a_ramp():
    time = [0.0, 1.0, 2.0, 4.0]
    values = [0.0, 1.0, 2.0, 4.0]
    assert figures.window_average(time, values, 1.0, 3.0) == pytest.approx(2.0)
    with pytest.raises(figures.FigureError):
        figures.window_average(time, values, 1.0, 5.0)


@pytest.mark.parametrize("first, second", [(120.0, 35.0), (35.0, 120.0)])
def test_powerdown_takes_the_worst_phase(tmp_path, first, second):
    rows = []
    for index in range(401):
        moment = index * 0.1e-6
        current = first if moment < 20e-6 else second
        rows.append([moment, -current * 1e-9])
    table = figures.read_table(write_table(tmp_path / "pd.txt", ["time", "i_vdd"], rows))
    result, phase = figures.pd_figures(table, [("a", 5e-6, 15e-6), ("b", 25e-6, 35e-6)])
    assert result["i_pd_na"] == pytest.approx(max(first, second), rel=1e-6)
    assert phase == ("a" if first > second else "b")


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_worst_in_both_orders(first, second):
    assert figures.worst({"x": first, "y": second})[1] == 2.0


def test_missing_file_fails(tmp_path):
    with pytest.raises(figures.FigureError, match="cannot read"):
        figures.read_table(str(tmp_path / "absent.txt"))


def test_garbled_tables_fail():
    for name in ("garbled_number.txt", "short_row.txt", "time_backwards.txt", "no_header.txt"):
        with pytest.raises(figures.FigureError):
            figures.read_table(os.path.join(CASES, name))


def test_missing_vector_fails(tmp_path):
    table = figures.read_table(write_table(tmp_path / "wake.txt", ["time", "enable"], [[0, 0], [1, 1], [2, 1]]))
    with pytest.raises(figures.FigureError, match="no vector out"):
        figures.wake_figures(table, 0.6, 0.01, 1.0, 0.5, 1, 0.3)


def test_command_line_fails_on_garbled_input(capsys):
    assert figures.main(["pd", os.path.join(CASES, "garbled_number.txt"), "--window", "a:0:1"]) == 1
    assert "error" in capsys.readouterr().err


NOISE_LOG = """frequency = 1.0000000000e+03
onoise_n.xchan.xcore.xdet.xr1.nr1_body 1/f noise = 3.0000000000e-08
onoise_n.xchan.xcore.xdet.xr1.nr1_body thermal noise = 1.0000000000e-08
onoise_n.xchan.xcore.xrep.xr1.nr1_body 1/f noise = 4.0000000000e-08
onoise_n.xchan.xamp.xr1.nr1_body 1/f noise = 9.0000000000e-08
onoise_spectrum = 2.0000000000e-07
"""


def test_noise_share_of_known_densities():
    share = figures.noise_share(NOISE_LOG, ["xchan.xcore.xdet.xr1", "xchan.xcore.xrep.xr1"])
    assert share["flicker_nv"] == pytest.approx(50.0)
    assert share["flicker_share"] == pytest.approx(0.0625)
    assert share["flicker_devices"] == 2


def test_noise_share_fails_without_total_or_devices():
    with pytest.raises(figures.FigureError, match="onoise_spectrum"):
        figures.noise_share(NOISE_LOG.replace("onoise_spectrum", "other"), ["xchan.xcore.xdet.xr1"])
    with pytest.raises(figures.FigureError, match="no flicker"):
        figures.noise_share(NOISE_LOG, ["xchan.xcore.xbias"])
    with pytest.raises(figures.FigureError, match="no flicker"):
        figures.noise_share(NOISE_LOG, ["xchan.xcore.xdet.xr"])
    with pytest.raises(figures.FigureError):
        figures.noise_share(NOISE_LOG.replace("4.0000000000e-08", "nan"), ["xchan.xcore.xrep.xr1"])
    with pytest.raises(figures.FigureError, match="not a number"):
        figures.noise_share(NOISE_LOG.replace("2.0000000000e-07", "2.0e-07x"), ["xchan.xcore.xdet.xr1"])


def test_load_paths_by_width():
    netlists = [os.path.join(CASES, "hbt_run.sp"), os.path.join(CASES, "hbt_cells.spice")]
    assert figures.load_paths(netlists, "rhigh", 2e-6, "xtop.") == ["xtop.xr"]
    with pytest.raises(figures.FigureError, match="no rhigh"):
        figures.load_paths(netlists, "rhigh", 4e-6, "xtop.")


def test_hbt_probes_match_the_netlists():
    import hbt_probes
    assert hbt_probes.main(["--check"]) == 0


# ----------------------------------------------------------------------
# Amplifier noise from the channel's noise listing
# ----------------------------------------------------------------------
# Two amplifier devices of 0.3 and 0.4 uV/rtHz at the output, 0.5 uV/rtHz
# together, behind a gain of 10 and in 1 uV/rtHz of output noise. Their
# sources, the second flicker line and the devices outside xchan.xamp must
# not count.
AMP_LOG = os.path.join(CASES, "amp_noise.log")


def amp_log_text():
    with open(AMP_LOG) as handle:
        return handle.read()


@pytest.mark.parametrize("under", ["xchan.xamp.", "xchan.xamp"])
def test_amplifier_noise_of_known_densities(under):
    result = figures.amplifier_noise(amp_log_text(), under, "amp_gain")
    assert result["inoise_nv"] == pytest.approx(50.0, rel=1e-6)
    assert result["share"] == pytest.approx(0.25, rel=1e-6)
    assert result["devices"] == 2


def test_amplifier_noise_takes_device_totals_alone():
    totals = figures.device_totals(amp_log_text(), "n.xchan.")
    assert totals == pytest.approx({"n.xchan.xamp.xin_p.nsg13_lv_nmos": 3e-7, "n.xchan.xamp.xfb_r.nr1": 4e-7,
                                    "n.xchan.xampx.xm1.nsg13_lv_pmos": 7e-7, "n.xchan.xcore.xdet.nr1": 9e-7})


@pytest.mark.parametrize("old, new, message", [
    ("amp_gain = 1.0000000000e+01\n", "", "no amp_gain"),
    ("amp_gain = 1.0000000000e+01", "amp_gain = 0", "not a positive gain"),
    ("amp_gain = 1.0000000000e+01", "amp_gain = -1.0e+01", "not a positive gain"),
    ("amp_gain = 1.0000000000e+01", "amp_gain = nan", "not a positive gain"),
    ("amp_gain = 1.0000000000e+01", "amp_gain = ten", "not a number"),
    ("onoise_spectrum = 1.0000000000e-06\n", "", "onoise_spectrum"),
    ("nsg13_lv_nmos = 3.0000000000e-07", "nsg13_lv_nmos = 3.0e-07x", "not a number"),
    ("nsg13_lv_nmos = 3.0000000000e-07", "nsg13_lv_nmos = inf", "noise density"),
    ("nsg13_lv_nmos = 3.0000000000e-07", "nsg13_lv_nmos = -3.0e-07", "noise density"),
    ("xfb_r.nr1 = 4.0000000000e-07\n", "xfb_r.nr1 = 4.0000000000e-07\nonoise_n.xchan.xamp.xfb_r.nr1 = 4.0e-07\n",
     "printed twice"),
    ("onoise_n.xchan.xamp.xfb_r.nr1 = 4.0000000000e-07\n", "", "no device total"),
    ("onoise_n.xchan.xamp.xin_p.nsg13_lv_nmos = 3.0000000000e-07\n", "", "printed twice"),
    ("onoise_n.xchan.xamp.xfb_r.nr1_end 1 parasitic shot noise = ", "onoise_n.xchan.xamp.xfb_r.nr1_end 1 ", "cannot read"),
])
def test_amplifier_noise_fails_on_a_garbled_log(old, new, message):
    text = amp_log_text()
    assert old in text
    with pytest.raises(figures.FigureError, match=message):
        figures.amplifier_noise(text.replace(old, new), "xchan.xamp.", "amp_gain")


def test_amplifier_noise_fails_without_devices():
    with pytest.raises(figures.FigureError, match="no device noise"):
        figures.amplifier_noise(amp_log_text(), "xchan.xbias.", "amp_gain")


def test_command_line_prints_amplifier_noise(tmp_path, capsys):
    options = ["--under", "xchan.xamp.", "--gain-name", "amp_gain", "--prefix", "amp"]
    assert figures.main(["amp_noise", AMP_LOG, *options]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed.keys() == {"amp_inoise_nv", "amp_share", "amp_devices"}
    assert float(printed["amp_inoise_nv"]) == pytest.approx(50.0, rel=1e-5)
    assert float(printed["amp_share"]) == pytest.approx(0.25, rel=1e-5)
    assert printed["amp_devices"] == "2"

    garbled = tmp_path / "run.log"
    garbled.write_text(amp_log_text().replace("amp_gain", "gain"))
    assert figures.main(["amp_noise", str(garbled), *options]) == 1
    assert "no amp_gain line" in capsys.readouterr().err
    assert figures.main(["amp_noise", str(tmp_path / "absent.log"), *options]) == 1


def test_print_figures_writes_each_value_as_signoff_reads_it(capsys):
    figures.print_figures({"resp_mvw": 2.71850132, "offset_mv": -4.7})
    assert capsys.readouterr().out == "resp_mvw = 2.7185\noffset_mv = -4.7\n"
