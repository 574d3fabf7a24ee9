# ----------------------------------------------------------------------
# test_model_bench.py
# Tests of the model bench's decks and measures
# ----------------------------------------------------------------------
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

import model_bench  # noqa: E402
from model_bench import ModelError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------
def test_set_parameter_replaces_one_value():
    text = ".param f_rf     = 94g\n.param n_cycles = 300\n"
    changed = model_bench.set_parameter(text, "f_rf", "88g")
    assert ".param f_rf     = 88g" in changed
    assert ".param n_cycles = 300" in changed


def test_set_parameter_fails_when_missing_or_repeated():
    with pytest.raises(ModelError):
        model_bench.set_parameter(".param f_rf = 94g\n", "n_cycles", 100)
    with pytest.raises(ModelError):
        model_bench.set_parameter(".param f_rf = 94g\n.param f_rf = 95g\n", "f_rf", "88g")


def test_parameter_reads_a_number_with_its_prefix():
    assert model_bench.parameter(".param trim_code = 31\n", "trim_code") == 31
    assert model_bench.parameter(".param t_on = 100p\n", "t_on") == pytest.approx(100e-12)


def test_compose_expands_project_includes_and_drops_supplied_cells():
    deck = model_bench.read_text(os.path.join(CASES, "model_deck.sp"))
    text = model_bench.compose(deck, "* title", CASES, "/header.spice", "/cells.spice", {"supplied"})
    lines = text.splitlines()
    assert lines[:3] == ["* title", ".include /header.spice", ".include /cells.spice"]
    assert "model_deck: the deck's own title" not in text
    assert ".subckt kept a b" in text
    assert ".subckt supplied a b" not in text and "Rsupplied" not in text
    assert "Rkept" in text and "Xtop" in text
    assert "sim_args = [\"" + CASES + "/build/cosim/sequencer.vvp\"]" in text
    assert lines.count(".end") == 1 and lines[-1] == ".end"


def test_compose_fails_on_a_missing_include():
    with pytest.raises(ModelError):
        model_bench.compose("title\n.include nothing_here.spice\n.end\n", "* t", CASES, "h", "n", set())


def test_drop_subcircuits_fails_without_ends():
    with pytest.raises(ModelError):
        model_bench.drop_subcircuits([".subckt supplied a b", "R1 a b 1k"], {"supplied"})


# ----------------------------------------------------------------------
# Logs and tables
# ----------------------------------------------------------------------
def test_printed_takes_the_last_value():
    text = "gain_cl = 9.5\nother = 1\ngain_cl = 9.982000e+00\n"
    assert model_bench.printed(text, "gain_cl") == pytest.approx(9.982)


def test_printed_fails_when_missing_or_garbled():
    with pytest.raises(ModelError):
        model_bench.printed("gain = 1\n", "gain_cl")
    with pytest.raises(Exception):
        model_bench.printed("gain_cl = 9.9x\n", "gain_cl")
    with pytest.raises(ModelError):
        model_bench.printed("gain_cl = nan\n", "gain_cl")


def test_a_spectrum_table_reads_by_its_frequency_scale(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("frequency onoise_spectrum\n100 2e-6\n1000 1e-6\n10000 5e-7\n")
    table = model_bench.figures.read_table(str(path), "frequency")
    assert table["frequency"] == [100.0, 1000.0, 10000.0]
    assert table["onoise_spectrum"][1] == pytest.approx(1e-6)


def test_a_spectrum_table_fails_on_a_short_row_or_another_scale(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("frequency onoise_spectrum\n100 1e-6\n1000\n10000 1e-6\n")
    with pytest.raises(model_bench.figures.FigureError):
        model_bench.figures.read_table(str(path), "frequency")
    path.write_text("time out\n0 1\n1 2\n2 3\n")
    with pytest.raises(model_bench.figures.FigureError):
        model_bench.figures.read_table(str(path), "frequency")


# ----------------------------------------------------------------------
# Band and spectrum
# ----------------------------------------------------------------------
def test_bandwidth_of_a_flat_band_is_its_width():
    points = [(frequency * 1e9, 500.0) for frequency in (88, 91, 94, 97, 100)]
    assert model_bench.bandwidth(points, 94e9) == pytest.approx(12e9)


def test_bandwidth_of_a_triangle_is_half_its_base():
    points = [(88e9, 0.0), (91e9, 250.0), (94e9, 500.0), (97e9, 250.0), (100e9, 0.0)]
    assert model_bench.bandwidth(points, 94e9) == pytest.approx(6e9)


def test_bandwidth_is_referred_to_the_centre_value():
    points = [(88e9, 250.0), (94e9, 250.0), (100e9, 500.0)]
    assert model_bench.bandwidth(points, 94e9) == pytest.approx(15e9)


def test_bandwidth_fails_on_a_bad_band():
    with pytest.raises(ModelError):
        model_bench.bandwidth([(94e9, 1.0), (88e9, 1.0), (100e9, 1.0)], 94e9)
    with pytest.raises(ModelError):
        model_bench.bandwidth([(88e9, 1.0), (91e9, 1.0), (100e9, 1.0)], 94e9)
    with pytest.raises(ModelError):
        model_bench.bandwidth([(88e9, 1.0), (94e9, 0.0), (100e9, 1.0)], 94e9)


def test_value_at_log_follows_a_power_law():
    frequencies = [100.0, 1e4]
    values = [1e-5, 1e-6]
    assert model_bench.value_at_log(frequencies, values, 1e3) == pytest.approx(math.sqrt(1e-11))
    with pytest.raises(ModelError):
        model_bench.value_at_log(frequencies, values, 2e4)


# ----------------------------------------------------------------------
# Wake fit
# ----------------------------------------------------------------------
def wake_waveform(tau, start, settled, vref=1.4, release=3e-6, step=10e-9, stop=13e-6):
    time = [index * step for index in range(int(stop / step) + 1)]
    out, precharge = [], []
    for moment in time:
        if moment < release:
            out.append(start)
            precharge.append(1.2)
        else:
            out.append(settled + (start - settled) * math.exp(-(moment - release) / tau))
            precharge.append(0.0)
    return time, out, [vref] * len(time), precharge


@pytest.mark.parametrize("start, settled", [(1.41, 1.56), (1.56, 1.41)])
def test_fit_wake_finds_the_time_constant_either_way(start, settled):
    time, out, vref, precharge = wake_waveform(0.3e-6, start, settled)
    fit = model_bench.fit_wake(time, out, vref, precharge, 0.6, 12e-6)
    assert fit["tau"] == pytest.approx(0.3e-6, rel=0.01)
    assert fit["precharge_offset"] == pytest.approx(start - 1.4, abs=1e-3)
    assert fit["settled"] == pytest.approx(settled, abs=1e-6)
    assert fit["release"] == pytest.approx(3e-6, abs=20e-9)


def test_fit_wake_tells_a_slow_wake_from_a_fast_one():
    fast = model_bench.fit_wake(*wake_waveform(0.2e-6, 1.41, 1.56), 0.6, 12e-6)["tau"]
    slow = model_bench.fit_wake(*wake_waveform(0.4e-6, 1.41, 1.56), 0.6, 12e-6)["tau"]
    assert slow / fast == pytest.approx(2.0, rel=0.02)


def test_fit_wake_fails_on_a_flat_output_or_no_release():
    time, out, vref, precharge = wake_waveform(0.3e-6, 1.5, 1.5)
    with pytest.raises(ModelError):
        model_bench.fit_wake(time, out, vref, precharge, 0.6, 12e-6)
    time, out, vref, _ = wake_waveform(0.3e-6, 1.41, 1.56)
    with pytest.raises(Exception):
        model_bench.fit_wake(time, out, vref, [1.2] * len(time), 0.6, 12e-6)


# ----------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------
OPERATING_LOG = """No. of Data Rows : 1
difference_31 = 0.0155317
difference_32 = -1.0466E-05
balance_31 = 0.16347
balance_32 = 0.00831072
balance_precharged = 0.00841276
"""


def test_operating_points_give_the_trim_step_and_precharge_offset():
    points = model_bench.operating_points(OPERATING_LOG, 10.0)
    assert points["trim_step"] == pytest.approx(0.0155317 + 1.0466e-5, rel=1e-9)
    assert points["trim_step_out"] == pytest.approx((0.16347 - 0.00831072) / 10.0, rel=1e-9)
    assert points["precharge_offset"] == pytest.approx(0.00841276, rel=1e-9)


def test_operating_points_fail_on_swapped_codes():
    swapped = OPERATING_LOG.replace("difference_31", "first").replace("difference_32", "difference_31")
    swapped = swapped.replace("first", "difference_32")
    with pytest.raises(ModelError, match="instead of falling"):
        model_bench.operating_points(swapped, 10.0)


def test_operating_points_fail_on_a_missing_or_garbled_line():
    with pytest.raises(ModelError, match="balance_precharged"):
        model_bench.operating_points(OPERATING_LOG.replace("balance_precharged", "balance_other"), 10.0)
    with pytest.raises(Exception):
        model_bench.operating_points(OPERATING_LOG.replace("0.16347", "0.16x"), 10.0)
    with pytest.raises(ModelError):
        model_bench.operating_points(OPERATING_LOG, 0.0)


# ----------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------
def test_parameter_file_writes_reals_and_integers():
    text = model_bench.parameter_file({"GAIN": 9.98, "NOISE_SEED": 1}, "tt")
    assert "localparam real GAIN       = 9.98;" in text
    assert "localparam int  NOISE_SEED = 1;" in text
    assert text.startswith("// Written by tools/model_bench.py")


# ----------------------------------------------------------------------
# Frame bench of the model in Icarus
# ----------------------------------------------------------------------
ROOT = os.path.join(os.path.dirname(__file__), "..")
BOLTZMANN = 1.380649e-23

PARAMETERS = {
    "CURRENT_RESPONSIVITY": 5.0,
    "LOAD":                 100.0e3,
    "GAIN":                 10.0,
    "NOISE_DENSITY":        0.0,
    "NOISE_SEED":           1,
    "VREF":                 1.4,
    "PRECHARGE_OFFSET":     0.016,
    "TRIM_STEP":            0.0148,
    "OUT_POWERDOWN":        0.0,
    "OUT_HIGH":             3.3,
    "WAKE_TAU":             0.25e-6,
    "ACTIVE_CURRENT":       107.0e-6,
    "POWERDOWN_CURRENT":    60.0e-12,
    "BANDWIDTH":            10.0e9,
}
SHORT = {"FRAMES": 8, "FRAME_TIME": 4.0e-3}


def frames(tmp_path, overrides=None, **changes):
    parameters = dict(PARAMETERS, **changes)
    log = model_bench.run_model(str(tmp_path), ROOT, parameters, "test", dict(SHORT, **(overrides or {})))
    names = ("model_resp_mvw", "output_ratio", "model_i_pd_na", "netd_k", "netd_equation_k", "scene_estimate_k")
    return {name: model_bench.printed(log, name) for name in names}


def test_quiet_frames_give_the_responsivity_and_the_scene(tmp_path):
    result = frames(tmp_path)
    assert result["model_resp_mvw"] == pytest.approx(5.0 * 100e3 * 10.0 / 1e6, rel=1e-6)
    assert result["output_ratio"] == pytest.approx(10.0, rel=1e-6)
    assert result["model_i_pd_na"] == pytest.approx(0.06, rel=1e-6)
    assert result["scene_estimate_k"] == pytest.approx(310.0, abs=0.5)
    assert result["netd_k"] < 1.0


def test_a_colder_scene_reads_colder(tmp_path):
    result = frames(tmp_path, {"SCENE_TEMPERATURE": 290.0})
    assert result["scene_estimate_k"] == pytest.approx(290.0, abs=0.5)


def test_noisy_frames_follow_the_radiometer_equation(tmp_path):
    density = 20e-6
    many = {"FRAMES": 32, "FRAME_TIME": 2.0e-3}
    result = frames(tmp_path, many, NOISE_DENSITY=density)
    noise_power = density / (5.0 * 100e3 * 10.0)
    expected = math.sqrt(2 * (310.0 ** 2 + 300.0 ** 2) / (10e9 * 2e-3)
                         + 2 * noise_power ** 2 / (BOLTZMANN * 10e9) ** 2 / 2e-3)
    assert result["netd_equation_k"] == pytest.approx(expected, rel=1e-4)
    assert 0.7 < result["netd_k"] / expected < 1.3

    # The same seeds with twice the density
    doubled = frames(tmp_path / "doubled", many, NOISE_DENSITY=2 * density)
    assert doubled["netd_k"] / result["netd_k"] == pytest.approx(2.0, rel=0.02)


def test_a_missing_parameter_stops_the_frame_bench(tmp_path):
    parameters = dict(PARAMETERS)
    del parameters["GAIN"]
    with pytest.raises(ModelError):
        model_bench.run_model(str(tmp_path), ROOT, parameters, "test", SHORT)


# ----------------------------------------------------------------------
# Variants
# ----------------------------------------------------------------------
def test_swap_includes_points_only_the_named_include_at_its_replacement():
    deck = ("title\n.include benches/common/direct_channel.spice\n"
            "* .include benches/common/direct_channel.spice in a comment\n"
            ".include benches/common/direct_channel.spice.old\n.param f_rf = 94g\n")
    swapped = model_bench.swap_includes(deck, {"benches/common/direct_channel.spice": "benches/common/dband_direct_channel.spice"})
    lines = swapped.splitlines()
    assert lines[1] == ".include benches/common/dband_direct_channel.spice"
    assert lines[2:] == deck.splitlines()[2:]


def test_swap_includes_leaves_a_deck_without_the_include_as_it_is():
    deck = "title\n.include benches/common/awake_core.spice\n"
    assert model_bench.swap_includes(deck, {"benches/common/direct_channel.spice": "x.spice"}) == deck


@pytest.mark.parametrize("name", ["wband", "dband"])
def test_each_variant_names_existing_decks_and_a_band_around_its_centre(name):
    variant = model_bench.VARIANTS[name]
    for key in ("detector", "amplifier", "noise", "operating", "wake", "powerdown", "channel"):
        assert os.path.isfile(os.path.join(ROOT, variant[key])), variant[key]
    for old, new in variant["includes"].items():
        assert os.path.isfile(os.path.join(ROOT, old)) and os.path.isfile(os.path.join(ROOT, new))
    band = variant["band_ghz"]
    assert band == sorted(band) and band[0] < variant["centre"] < band[-1] and variant["centre"] in band


def test_check_foreign_fails_on_an_instance_or_definition_of_the_other_channel():
    names = model_bench.VARIANTS["dband"]["foreign"]
    for deck in ("t\nXchan a b\n+ c radiometer_channel\n", "t\n.subckt radiometer_core a b\n.ends\n"):
        with pytest.raises(ModelError, match="radiometer_"):
            model_bench.check_foreign(deck, names)


def test_check_foreign_passes_comments_includes_and_longer_names():
    names = model_bench.VARIANTS["dband"]["foreign"]
    deck = ("t\n* radiometer_channel in a comment\n.include /runs/radiometer_core/netlist.spice\n"
            "Xchan a b dband_channel\nR1 radiometer_core_pin 0 1k\n")
    model_bench.check_foreign(deck, names)


@pytest.mark.parametrize("variant, other", [("wband", "dband"), ("dband", "wband")])
def test_each_variant_refuses_the_other_channel_and_not_its_own(variant, other):
    own = {"wband": "radiometer_channel", "dband": "dband_channel"}
    model_bench.check_foreign(f"t\nX1 a {own[variant]}\n", model_bench.VARIANTS[variant]["foreign"])
    with pytest.raises(ModelError):
        model_bench.check_foreign(f"t\nX1 a {own[other]}\n", model_bench.VARIANTS[variant]["foreign"])


def test_dband_band_is_not_the_wband_band():
    assert model_bench.VARIANTS["dband"]["band_ghz"] == [130, 135, 140, 145, 150]
    assert model_bench.VARIANTS["dband"]["centre"] == 140


def test_the_dband_detector_deck_runs_at_the_dband_centre():
    text = model_bench.read_text(os.path.join(ROOT, model_bench.VARIANTS["dband"]["detector"]))
    assert model_bench.parameter(text, "f_rf") == pytest.approx(140e9)


# ----------------------------------------------------------------------
# Ratio bench
# ----------------------------------------------------------------------
@pytest.mark.parametrize("gain", [10.0, 4.0])
def test_responsivity_alone_gives_the_gain_as_the_ratio(tmp_path, gain):
    parameters = dict(model_bench.NOMINAL, GAIN=gain)
    log = model_bench.run_model(str(tmp_path), ROOT, parameters, "test", {"FRAMES": 0})
    assert model_bench.printed(log, "output_ratio") == pytest.approx(gain, rel=1e-6)
    assert "netd_k" not in log


def test_ratio_bench_fails_without_its_environment_or_on_a_wrong_argument(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main(["ratio"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
    assert model_bench.main(["ratios"]) == 1
    assert "ratios" in capsys.readouterr().err
    assert model_bench.main(["dband"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
