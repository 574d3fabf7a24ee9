# ----------------------------------------------------------------------
# model_bench.py
# Block runs, parameters and frames of the channel model
# ----------------------------------------------------------------------
"""Command bench of the channel model, run by signoff once for each corner.
With the argument 'ratio' it runs the amplifier alone and the model's
responsivity, for the output ratio. With 'dband' it feeds the model with the
D-band channel's block runs."""

import math
import os
import re
import subprocess
import sys

import figures
import netlist

MODEL_SOURCES = ["model/radiometer_model.sv", "model/dicke_integrator.sv", "benches/model/model_frame.sv"]

# Block runs of each channel. Each band point, and the channel on
# transistors, averages 50 cycles of RF after the settling time of the det
# and chan benches. The D-band runs the model decks of the W-band with the
# D-band channel's include in place of the W-band's.
VARIANTS = {
    "wband": {
        "detector":  "benches/det.sp",
        "amplifier": "benches/amp.sp",
        "noise":     "benches/model/noise.sp",
        "operating": "benches/model/operating_points.sp",
        "wake":      "benches/wake.sp",
        "powerdown": "benches/model/powerdown.sp",
        "channel":   "benches/chan.sp",
        "band_ghz":  [88, 91, 94, 97, 100],
        "centre":    94,
        "includes":  {},
        "foreign":   ["dband_channel", "dband_core", "dband_match", "dband_wiring"],
    },
    "dband": {
        "detector":  "benches/dband/det.sp",
        "amplifier": "benches/dband/amp.sp",
        "noise":     "benches/model/noise.sp",
        "operating": "benches/model/operating_points.sp",
        "wake":      "benches/dband/wake.sp",
        "powerdown": "benches/model/powerdown.sp",
        "channel":   "benches/dband/chan.sp",
        "band_ghz":  [130, 135, 140, 145, 150],
        "centre":    140,
        "includes":  {
            "benches/common/direct_channel.spice":    "benches/common/dband_direct_channel.spice",
            "benches/common/sequenced_channel.spice": "benches/common/dband_sequenced_channel.spice",
        },
        "foreign":   ["radiometer_channel", "radiometer_core", "input_match", "core_wiring"],
    },
}
BAND_CYCLES     = 50
NOISE_FREQUENCY = 1.0e3

# The power-down state between frames is the one after a wake. The window
# starts 15 us after the falling enable, as the pd bench's does, once the
# clamped nodes have settled.
POWERDOWN_DELAY  = 15e-6
POWERDOWN_WINDOW = 10e-6

# Wake fit, as shares of out's step after the precharge release
FIT_UPPER = 0.5
FIT_LOWER = 0.02


# Parameters of the ratio bench other than the gain, which cancel in the ratio
# as long as out stays inside its range
NOMINAL = {
    "CURRENT_RESPONSIVITY": 4.9,
    "LOAD":                 100.0e3,
    "GAIN":                 10.0,
    "NOISE_DENSITY":        0.0,
    "NOISE_SEED":           1,
    "VREF":                 1.4,
    "PRECHARGE_OFFSET":     0.016,
    "TRIM_STEP":            0.0148,
    "OUT_POWERDOWN":        0.0,
    "OUT_HIGH":             3.3,
    "WAKE_TAU":             0.24e-6,
    "ACTIVE_CURRENT":       107.0e-6,
    "POWERDOWN_CURRENT":    1.0e-9,
    "BANDWIDTH":            10.0e9,
}


class ModelError(Exception):
    pass


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------
INCLUDE   = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT    = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS      = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
END       = re.compile(r"^\s*\.end\s*$", re.IGNORECASE)


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None


def subcircuit_names(text):
    return {match.group(1).lower() for match in map(SUBCKT.match, text.splitlines()) if match}


def set_parameter(text, name, value):
    """The deck with the value of '.param NAME = ...' replaced; the line must appear once."""
    pattern = re.compile(rf"(?im)^(\.param\s+{re.escape(name)}\s*=\s*)(\S+)(.*)$")
    if len(pattern.findall(text)) != 1:
        raise ModelError(f"the deck does not set .param {name} exactly once")
    return pattern.sub(lambda match: f"{match.group(1)}{value}{match.group(3)}", text)


def parameter(text, name):
    pattern = re.compile(rf"(?im)^\.param\s+{re.escape(name)}\s*=\s*(\S+)")
    found = pattern.findall(text)
    if len(found) != 1:
        raise ModelError(f"the deck does not set .param {name} exactly once")
    try:
        return netlist.spice_number(found[0])
    except netlist.NetlistError as error:
        raise ModelError(f".param {name}: {error}") from None


def expand(text, root, depth=0):
    """Lines of text with every .include of a project file replaced by its lines."""
    if depth > 10:
        raise ModelError("the includes nest more than ten deep")
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(1)):
            lines += expand(read_text(os.path.join(root, match.group(1))), root, depth + 1)
        else:
            lines.append(line)
    return lines


def drop_subcircuits(lines, names):
    """Lines without the subcircuits that the sign-off netlist supplies."""
    kept, skipping = [], None
    for line in lines:
        match = SUBCKT.match(line)
        if skipping is None and match and match.group(1).lower() in names:
            skipping = match.group(1)
            continue
        if skipping is not None:
            if ENDS.match(line):
                skipping = None
            continue
        kept.append(line)
    if skipping is not None:
        raise ModelError(f"subcircuit {skipping} has no .ends")
    return kept


def compose(deck_text, title, root, header, netlist, cells):
    """A deck on the sign-off header and netlist, with its own title line."""
    body = expand(deck_text, root)[1:]
    body = [line.replace("$ROOT", root) for line in drop_subcircuits(body, cells) if not END.match(line)]
    return "\n".join([title, f".include {header}", f".include {netlist}"] + body + [".end", ""])


# ----------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------
ERROR_LINE = re.compile(r"(?im)^\s*(error\b.*|.*\berror:.*|.*timestep too small.*)$")


def run_ngspice(folder, deck):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    log = os.path.join(folder, "run.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = read_text(log)
    if result.returncode != 0:
        raise ModelError(f"ngspice exited with {result.returncode} in {folder}")
    error = ERROR_LINE.search(text)
    if error:
        raise ModelError(f"ngspice in {folder}: {error.group(0).strip()}")
    return text


def printed(text, name):
    """Last value printed as 'name = number' in a log."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if not found:
        raise ModelError(f"the log prints no {name}")
    value = figures.number(found[-1], name)
    if not math.isfinite(value):
        raise ModelError(f"{name} is {found[-1]}")
    return value


# ----------------------------------------------------------------------
# Parameters from the block runs
# ----------------------------------------------------------------------
def bandwidth(points, centre):
    """Noise bandwidth in Hz, the integral of responsivity over the band by the
    trapezoid rule, over the responsivity at the centre."""
    frequencies = [frequency for frequency, _ in points]
    if len(points) < 3 or any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise ModelError("the band needs three or more rising frequencies")
    responses = dict(points)
    if centre not in responses or not responses[centre] > 0:
        raise ModelError(f"the band holds no positive responsivity at {centre:g} Hz")
    if any(response < 0 for response in responses.values()):
        raise ModelError("a responsivity in the band is negative")
    area = sum((later[0] - earlier[0]) * (later[1] + earlier[1]) / 2 for earlier, later in zip(points, points[1:]))
    return area / responses[centre]


def value_at_log(frequencies, values, frequency):
    """Log-log interpolation of a spectrum."""
    for index in range(1, len(frequencies)):
        low, high = frequencies[index - 1], frequencies[index]
        if low <= frequency <= high:
            if not (low > 0 and values[index - 1] > 0 and values[index] > 0):
                raise ModelError("the spectrum is not positive around the frequency")
            share = math.log(frequency / low) / math.log(high / low)
            return math.exp(math.log(values[index - 1]) + share * math.log(values[index] / values[index - 1]))
    raise ModelError(f"{frequency:g} Hz lies outside the spectrum")


def fit_wake(time, out, vref, precharge, threshold, final):
    """Time constant of out after the precharge release, from a straight-line fit
    of log|out - out(final)| where it lies between FIT_UPPER and FIT_LOWER of
    its value at the release, and the levels around it."""
    release = figures.crossing(time, precharge, threshold, rising=False)
    settled = figures.value_at(time, out, final)
    start_error = figures.value_at(time, out, release) - settled
    if start_error == 0:
        raise ModelError("out does not move after the precharge release")
    entered = None
    points = []
    for moment, value in zip(time, out):
        if not release < moment < final:
            continue
        share = abs(value - settled) / abs(start_error)
        if entered is None and share <= FIT_UPPER:
            entered = moment
        if entered is not None:
            if share < FIT_LOWER:
                break
            points.append((moment, math.log(abs(value - settled))))
    if len(points) < 5:
        raise ModelError("fewer than five points in the fit of the wake")
    mean_time = sum(moment for moment, _ in points) / len(points)
    mean_log = sum(log for _, log in points) / len(points)
    slope = (sum((moment - mean_time) * (log - mean_log) for moment, log in points)
             / sum((moment - mean_time) ** 2 for moment, _ in points))
    if not slope < 0:
        raise ModelError("out does not approach its settled value after the release")
    return {
        "tau": -1.0 / slope,
        "release": release,
        "precharge_offset": figures.value_at(time, out, release) - figures.value_at(time, vref, release),
        "settled": settled,
        "vref": figures.value_at(time, vref, final),
    }


def operating_points(log, gain):
    """TRIM_STEP from rep_out - det_out at codes 31 and 32, PRECHARGE_OFFSET
    from out - vref with precharge held, and the step that out sees."""
    step = printed(log, "difference_31") - printed(log, "difference_32")
    if not step > 0:
        raise ModelError(f"rep_out - det_out rises by {-step:g} V from code 31 to 32 instead of falling")
    if not gain > 0:
        raise ModelError(f"the gain is {gain:g}")
    return {
        "trim_step":        step,
        "trim_step_out":    (printed(log, "balance_31") - printed(log, "balance_32")) / gain,
        "precharge_offset": printed(log, "balance_precharged"),
    }


# ----------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------
def parameter_file(parameters, corner):
    lines = [f"// Written by tools/model_bench.py from the block runs at {corner}"]
    width = max(map(len, parameters))
    for name, value in parameters.items():
        kind = "int " if isinstance(value, int) else "real"
        lines.append(f"localparam {kind} {name.ljust(width)} = {value!r};")
    return "\n".join(lines) + "\n"


def run_model(folder, root, parameters, corner, overrides=None):
    """Log of the frame bench, compiled with the parameters of a corner and
    with top-level overrides such as {"FRAMES": 4}."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "model_parameters.svh"), "w") as handle:
        handle.write(parameter_file(parameters, corner))
    sources = [os.path.join(root, source) for source in MODEL_SOURCES]
    defines = [f"-Pmodel_frame.{name}={value}" for name, value in (overrides or {}).items()]
    log = os.path.join(folder, "model.log")
    with open(log, "w") as handle:
        for command in (["iverilog", "-g2012", "-Wall", "-I", folder, "-o", "model.vvp"] + defines + sources,
                        ["vvp", "-n", "model.vvp"]):
            result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
            if result.returncode != 0:
                raise ModelError(f"{command[0]} exited with {result.returncode} in {folder}")
    return read_text(log)


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------
def swap_includes(text, includes):
    """The deck with each '.include PATH' of a key of includes pointing at its value."""
    for old, new in includes.items():
        text = re.sub(rf"(?im)^(\s*\.include\s+){re.escape(old)}\s*$", lambda match: match.group(1) + new, text)
    return text


def check_foreign(deck, names):
    """Fails when a composed deck names a subcircuit of the other channel, which
    an include that was not swapped would bring in as a schematic."""
    for line in deck.splitlines():
        if line.lstrip().startswith("*") or re.match(r"(?i)\s*\.include\s", line):
            continue
        for name in names:
            if re.search(rf"(?i)(?<![\w.]){re.escape(name)}(?![\w.])", line):
                raise ModelError(f"the deck names {name}, a subcircuit of the other channel")


def block_runner(root, folder, header, netlist, corner, includes=None, foreign=()):
    """A function that runs one block deck, with .param changes, in a folder of its own."""
    cells = subcircuit_names(read_text(netlist))

    def simulate(name, deck_path, changes=None):
        text = swap_includes(read_text(os.path.join(root, deck_path)), includes or {})
        for key, value in (changes or {}).items():
            text = set_parameter(text, key, value)
        deck = compose(text, f"* {name}: block run of the channel model at {corner}", root, header, netlist, cells)
        check_foreign(deck, foreign)
        return os.path.join(folder, name), run_ngspice(os.path.join(folder, name), deck)

    return simulate


def bench(root, folder, header, netlist, corner, supply, supply_logic, variant):
    decks = VARIANTS[variant]
    simulate = block_runner(root, folder, header, netlist, corner, decks["includes"], decks["foreign"])

    # Amplifier alone
    _, log = simulate("amplifier", decks["amplifier"])
    gain = printed(log, "gain_cl")

    # Operating points at codes 31 and 32 and in precharge
    _, log = simulate("operating_points", decks["operating"])
    points = operating_points(log, gain)

    # Detector with its match and load, across the band
    band = []
    centre = decks["centre"]
    for frequency in decks["band_ghz"]:
        _, log = simulate(f"band_{frequency}g", decks["detector"], {"f_rf": f"{frequency}g", "n_cycles": BAND_CYCLES})
        band.append((frequency * 1e9, printed(log, "resp_kvw")))
        if frequency == centre:
            detector_kvw = band[-1][1]
            load = printed(log, "r_load_kohm") * 1e3
    if centre not in decks["band_ghz"]:
        raise ModelError(f"the band does not hold {centre} GHz")
    current_responsivity = detector_kvw * 1e3 / load
    band_hz = bandwidth(band, centre * 1e9)
    with open(os.path.join(folder, "band.csv"), "w") as handle:
        handle.write("frequency_ghz,resp_kvw\n")
        handle.writelines(f"{frequency / 1e9:g},{response:.6g}\n" for frequency, response in band)

    # Output noise of the trimmed channel
    run, _ = simulate("noise", decks["noise"])
    try:
        spectrum = figures.read_table(os.path.join(run, "noise.txt"), "frequency")
        noise_density = value_at_log(spectrum["frequency"], figures.column(spectrum, "onoise_spectrum"),
                                     NOISE_FREQUENCY)
    except figures.FigureError as error:
        raise ModelError(f"noise: {error}") from None

    # Wake on the pin
    run, _ = simulate("wake", decks["wake"])
    try:
        table = figures.read_table(os.path.join(run, "wake.txt"))
        time = figures.column(table, "time")
        enable = figures.crossing(time, figures.column(table, "enable"), supply_logic / 2, rising=True)
        wake = fit_wake(time, figures.column(table, "out"), figures.column(table, "vref"),
                        figures.column(table, "precharge"), supply_logic / 2, enable + 10e-6)
        out_powerdown = figures.value_at(time, figures.column(table, "out"), enable)
        active_current = -figures.window_average(time, figures.column(table, "i_vdd"), enable + 8e-6, enable + 10e-6)
    except figures.FigureError as error:
        raise ModelError(f"wake: {error}") from None

    # Power-down current between frames
    run, _ = simulate("powerdown", decks["powerdown"])
    window_start = parameter(read_text(os.path.join(root, decks["powerdown"])), "t_disable") + POWERDOWN_DELAY
    try:
        table = figures.read_table(os.path.join(run, "pd.txt"))
        powerdown_figures, _ = figures.pd_figures(table, [("after_wake", window_start, window_start + POWERDOWN_WINDOW)])
    except figures.FigureError as error:
        raise ModelError(f"powerdown: {error}") from None
    powerdown_current = powerdown_figures["i_pd_na"] * 1e-9

    # Whole channel on transistors
    _, log = simulate("channel", decks["channel"], {"rf_cycles": BAND_CYCLES})
    channel_mvw = printed(log, "resp_mvw")

    # Model
    parameters = {
        "CURRENT_RESPONSIVITY": current_responsivity,
        "LOAD":                 load,
        "GAIN":                 gain,
        "NOISE_DENSITY":        noise_density,
        "NOISE_SEED":           1,
        "VREF":                 wake["vref"],
        "PRECHARGE_OFFSET":     points["precharge_offset"],
        "TRIM_STEP":            points["trim_step"],
        "OUT_POWERDOWN":        out_powerdown,
        "OUT_HIGH":             supply,
        "WAKE_TAU":             wake["tau"],
        "ACTIVE_CURRENT":       active_current,
        "POWERDOWN_CURRENT":    powerdown_current,
        "BANDWIDTH":            band_hz,
    }
    log = run_model(os.path.join(folder, "model"), root, parameters, corner)
    model_mvw = printed(log, "model_resp_mvw")
    error_db = 20 * math.log10(model_mvw / channel_mvw)

    return {
        "err_db":              abs(error_db),
        "err_signed_db":       error_db,
        "model_resp_mvw":      model_mvw,
        "chan_resp_mvw":       channel_mvw,
        "output_ratio":        printed(log, "output_ratio"),
        "netd_k":              printed(log, "netd_k"),
        "netd_equation_k":     printed(log, "netd_equation_k"),
        "scene_estimate_k":    printed(log, "scene_estimate_k"),
        "model_nep_pw":        printed(log, "model_nep_pw"),
        "detector_kvw":        detector_kvw,
        "current_resp_a_w":    current_responsivity,
        "load_kohm":           load / 1e3,
        "gain":                gain,
        "noise_nv":            noise_density * 1e9,
        "bandwidth_ghz":       band_hz / 1e9,
        "wake_tau_us":         wake["tau"] * 1e6,
        "precharge_offset_mv": points["precharge_offset"] * 1e3,
        "release_offset_mv":   wake["precharge_offset"] * 1e3,
        "trim_step_mv":        points["trim_step"] * 1e3,
        "trim_step_out_mv":    points["trim_step_out"] * 1e3,
        "i_active_ua":         active_current * 1e6,
        "i_pd_na":             powerdown_current * 1e9,
    }


def ratio_bench(root, folder, header, netlist, corner, supply):
    """The model's responsivity at its pins over the detector's, with the gain
    of the amplifier's block run and nominal values for the rest."""
    simulate = block_runner(root, folder, header, netlist, corner)
    _, log = simulate("amplifier", VARIANTS["wband"]["amplifier"])
    gain = printed(log, "gain_cl")
    parameters = dict(NOMINAL, GAIN=gain, OUT_HIGH=supply)
    log = run_model(os.path.join(folder, "model"), root, parameters, corner, {"FRAMES": 0})
    return {"output_ratio": printed(log, "output_ratio"), "gain": gain}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set")
    return value


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        if arguments not in ([], ["ratio"], ["dband"]):
            raise ModelError(f"the bench takes no arguments, 'ratio' or 'dband', not {' '.join(arguments)}")
        root = os.getcwd()
        folder = environment("SIGNOFF_DIR")
        supply = float(environment("SIGNOFF_VDD"))
        header, netlist, corner = (environment(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"))
        if arguments == ["ratio"]:
            results = ratio_bench(root, folder, header, netlist, corner, supply)
        else:
            variant = "dband" if arguments == ["dband"] else "wband"
            results = bench(root, folder, header, netlist, corner, supply, float(environment("SIGNOFF_VDD_LOGIC")), variant)
    except (ModelError, figures.FigureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    figures.print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
