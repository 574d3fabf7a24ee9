# ----------------------------------------------------------------------
# figures.py
# Figures of the whole-channel benches from wrdata tables
# ----------------------------------------------------------------------

import argparse
import math
import os
import re
import sys

import netlist


class FigureError(Exception):
    pass


# ----------------------------------------------------------------------
# Table reading
# ----------------------------------------------------------------------
def read_table(path, first="time"):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames,
    whose scale is the vector first (time, frequency)."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise FigureError(f"{path} holds no waveform")
    names = [name.lower() for name in lines[0]]
    if names[0] != first or len(set(names)) != len(names):
        raise FigureError(f"{path}: the header is not '{first}' and distinct vector names")
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise FigureError(f"{path}, line {number}: {len(words)} values for {len(names)} vectors")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise FigureError(f"{path}, line {number}: not a number") from None
        if not all(map(math.isfinite, values)):
            raise FigureError(f"{path}, line {number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    scale = columns[first]
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise FigureError(f"{path}: {first} does not increase")
    return columns


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise FigureError(f"the table has no vector {name}") from None


# ----------------------------------------------------------------------
# Waveform measures
# ----------------------------------------------------------------------
def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise FigureError(f"{when:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    for index in range(1, len(time)):
        if time[index] >= when:
            share = (when - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def crossing(time, values, level, rising, after=0.0):
    """First time after 'after' that values cross level in the given direction."""
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        below, above = values[index - 1] < level, values[index] >= level
        if (rising and below and above) or (not rising and not below and not above):
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            return time[index - 1] + share * (time[index] - time[index - 1])
    raise FigureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")


def settle_time(time, values, start, final, band):
    """Time from start until values stay within band of their value at final."""
    target = value_at(time, values, final)
    if not band > 0:
        raise FigureError("the settling band has no width")
    settled = start
    for index in range(1, len(time)):
        if time[index] <= start or time[index - 1] >= final:
            continue
        if abs(values[index] - target) > band:
            settled = time[index]
        elif abs(values[index - 1] - target) > band:
            # Interpolate the entry into the band on this step.
            edge = target + math.copysign(band, values[index - 1] - target)
            share = (edge - values[index - 1]) / (values[index] - values[index - 1])
            settled = max(start, time[index - 1] + share * (time[index] - time[index - 1]))
    return settled - start


def window_average(time, values, start, stop):
    """Trapezoidal mean of values from start to stop."""
    if not (time[0] <= start < stop <= time[-1]):
        raise FigureError(f"the window {start:g} to {stop:g} s is not inside the run")
    points = [(start, value_at(time, values, start))]
    points += [(moment, value) for moment, value in zip(time, values) if start < moment < stop]
    points.append((stop, value_at(time, values, stop)))
    area = sum((later[0] - earlier[0]) * (later[1] + earlier[1]) / 2 for earlier, later in zip(points, points[1:]))
    return area / (stop - start)


def worst(named_values):
    """The (name, value) pair with the largest value."""
    if not named_values:
        raise FigureError("nothing to choose the worst of")
    return max(named_values.items(), key=lambda item: item[1])


# ----------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------
def wake_figures(table, threshold, tolerance, settle_us, awake_window_us, expected_sign, window_v):
    time = column(table, "time")
    out, vref = column(table, "out"), column(table, "vref")
    enable_edge = crossing(time, column(table, "enable"), threshold, rising=True)
    final = enable_edge + settle_us * 1e-6
    out_final = value_at(time, out, final)
    offset = out_final - value_at(time, vref, final)
    figures = {"out_settled_mv": offset * 1e3}

    # Wake on the pin
    step = out_final - value_at(time, out, enable_edge)
    valid = offset * expected_sign > 0 and abs(offset) <= window_v and step != 0
    if not valid:
        # A railed or inverted output has not woken within the run, so the whole
        # run is the wake time and the row fails on its figure.
        figures.update(t_wake_us=settle_us, t_settle_us=settle_us, wake_valid=0)
    else:
        figures["t_wake_us"] = settle_time(time, out, enable_edge, final, tolerance * abs(step)) * 1e6
        figures["t_settle_us"] = settle_time(time, out, enable_edge, final, tolerance * abs(offset)) * 1e6
        figures["wake_valid"] = 1

    # Ready against the pin
    # out's distance from settled at the rise of ready is given in percent of
    # the whole wake step and in percent of out - vref, whose 1% is the band
    # that t_settle is taken from. An output that has not woken scores 100 on
    # both, so that it fails either row.
    ready = crossing(time, column(table, "ready"), threshold, rising=True, after=enable_edge)
    figures["t_ready_us"] = (ready - enable_edge) * 1e6
    figures["out_after_ready_us"] = figures["t_wake_us"] - figures["t_ready_us"]
    if valid:
        distance = abs(value_at(time, out, ready) - out_final)
        figures["out_at_ready_pct"] = distance / abs(step) * 100
        figures["out_at_ready_band_pct"] = distance / abs(offset) * 100
    else:
        figures["out_at_ready_pct"] = 100.0
        figures["out_at_ready_band_pct"] = 100.0

    # Active power
    awake_start, awake_stop = (final - awake_window_us * 1e-6, final)
    power = [-(vdd * supply + logic * logic_supply) for vdd, supply, logic, logic_supply in zip(
        column(table, "vdd_rail"), column(table, "i_vdd"), column(table, "vdd_logic_rail"), column(table, "i_vdd_logic"))]
    figures["p_active_mw"] = window_average(time, power, awake_start, awake_stop) * 1e3

    # Precharge release and vref
    release = crossing(time, column(table, "precharge"), threshold, rising=False, after=enable_edge)
    vref_settled = value_at(time, vref, final)
    figures["t_release_us"] = (release - enable_edge) * 1e6
    figures["vref_excursion_mv"] = max(abs(value - vref_settled) for moment, value in zip(time, vref)
                                       if release <= moment <= final) * 1e3
    return figures


def pd_figures(table, windows):
    time = column(table, "time")
    supply = column(table, "i_vdd")
    phases = {name: -window_average(time, supply, start, stop) * 1e9 for name, start, stop in windows}
    name, value = worst(phases)
    figures = {f"i_pd_{phase}_na": current for phase, current in phases.items()}
    figures["i_pd_na"] = value
    return figures, name


def number(text, name):
    try:
        return float(text)
    except ValueError:
        raise FigureError(f"{name} is {text!r}, not a number") from None


def output_noise(text):
    """Total output noise density of the single .noise frequency, V/rtHz."""
    totals = re.findall(r"(?m)^onoise_spectrum\s*=\s*(\S+)\s*$", text)
    if not totals:
        raise FigureError("the log has no onoise_spectrum line")
    total = number(totals[-1], "onoise_spectrum")
    if not total > 0:
        raise FigureError(f"the output noise is {total:g}, not a positive density")
    return total


def noise_share(text, device_paths):
    """Share of the output noise power at the single .noise frequency that the
    flicker terms of the devices at device_paths give."""
    total = output_noise(text)
    prefixes = tuple(f"n.{path}." for path in device_paths)
    power = 0.0
    found = 0
    for name, value in re.findall(r"(?m)^onoise_(\S+) 1/f noise\s*=\s*(\S+)\s*$", text):
        if prefixes and name.startswith(prefixes):
            density = number(value, name)
            if not math.isfinite(density) or density < 0:
                raise FigureError(f"the flicker density of {name} is {value}")
            power += density ** 2
            found += 1
    if not found:
        raise FigureError("no flicker contribution of the chosen devices")
    return {"flicker_share": power / total ** 2, "flicker_nv": math.sqrt(power) * 1e9, "flicker_devices": found}


def device_totals(text, prefix):
    """Output noise density of each device whose name starts with prefix.
    Every other line of the device names it as the device followed by an
    underscore and a source, and the PSP models print their flicker line twice."""
    names = []
    for line in text.splitlines():
        if not line.startswith("onoise_" + prefix):
            continue
        name, equals, value = line[len("onoise_"):].partition("=")
        if not equals:
            raise FigureError(f"cannot read the noise line {line.strip()!r}")
        names.append((name.strip(), value.strip()))

    plain = {name for name, _ in names if " " not in name}

    def device_of(name, devices):
        for index, character in enumerate(name):
            if character == "_" and name[:index] in devices:
                return name[:index]
        return None

    totals = {}
    for name, value in names:
        if " " in name or device_of(name, plain):
            continue
        if name in totals:
            raise FigureError(f"the device {name} is printed twice")
        density = number(value, name)
        if not math.isfinite(density) or density < 0:
            raise FigureError(f"the noise density of {name} is {value}")
        totals[name] = density

    # A source line without its device would hide that device's noise.
    for name, _ in names:
        if name not in totals and not device_of(name, totals):
            raise FigureError(f"the noise line {name} has no device total")
    return totals


def amplifier_noise(text, under, gain_name):
    """Noise of the devices below the instance path under, referred to the
    amplifier's input through the closed-loop gain printed as gain_name."""
    total = output_noise(text)
    gains = re.findall(rf"(?m)^{re.escape(gain_name)}\s*=\s*(\S+)\s*$", text)
    if not gains:
        raise FigureError(f"the log has no {gain_name} line")
    gain = number(gains[-1], gain_name)
    if not (math.isfinite(gain) and gain > 0):
        raise FigureError(f"{gain_name} is {gain:g}, not a positive gain")

    prefix = "n." + (under if under.endswith(".") else under + ".")
    totals = device_totals(text, prefix)
    if not totals:
        raise FigureError(f"no device noise below {under}")
    power = sum(density ** 2 for density in totals.values())
    return {"inoise_nv": math.sqrt(power) / gain * 1e9, "share": power / total ** 2, "devices": len(totals)}


def load_paths(netlists, leaf, width, under):
    """Instance paths of the kit device leaf of the given width below the path under."""
    try:
        devices = netlist.leaf_devices(*netlist.read_netlists(netlists), leaf)
        paths = [path for path, _, parameters in devices if path.startswith(under)
                 and math.isclose(netlist.spice_number(parameters.get("w", "0")), width, rel_tol=1e-6)]
    except netlist.NetlistError as error:
        raise FigureError(str(error)) from None
    if not paths:
        raise FigureError(f"no {leaf} of width {width:g} m below {under}")
    return paths


def print_figures(values):
    """Prints each figure as 'name = value', the form that signoff reads."""
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def table_path(name):
    """A post script's table, in the run folder that signoff names unless absolute."""
    return name if os.path.isabs(name) else os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def parse_window(text):
    try:
        name, start, stop = text.split(":")
        return name, float(start) * 1e-6, float(stop) * 1e-6
    except ValueError:
        raise argparse.ArgumentTypeError(f"a window is NAME:START_US:STOP_US, not {text!r}") from None


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="bench", required=True)
    wake = commands.add_parser("wake")
    wake.add_argument("table")
    wake.add_argument("--threshold", type=float, required=True, help="enable threshold, V")
    wake.add_argument("--tolerance", type=float, default=0.01)
    wake.add_argument("--settle-us", type=float, default=10.0)
    wake.add_argument("--awake-window-us", type=float, default=2.0)
    wake.add_argument("--expected-sign", type=int, choices=(-1, 1), required=True)
    wake.add_argument("--window-v", type=float, default=0.3)
    powerdown = commands.add_parser("pd")
    powerdown.add_argument("table")
    powerdown.add_argument("--window", type=parse_window, action="append", required=True)
    noise = commands.add_parser("noise")
    noise.add_argument("table", help="the ngspice log with the noise plot printed")
    noise.add_argument("--leaf", required=True, help="kit device of the loads, such as rhigh")
    noise.add_argument("--width", type=netlist.spice_number, required=True, help="width of the loads, such as 2u")
    noise.add_argument("--under", required=True, help="instance path that holds the loads, such as xchan.xcore.")
    noise.add_argument("--prefix", default="rl")
    amplifier = commands.add_parser("amp_noise")
    amplifier.add_argument("table", help="the ngspice log with the noise plot printed")
    amplifier.add_argument("--under", required=True, help="instance path of the amplifier, such as xchan.xamp.")
    amplifier.add_argument("--gain-name", required=True, help="the printed closed-loop gain, such as amp_gain")
    amplifier.add_argument("--prefix", default="amp")
    options = parser.parse_args(arguments)
    path = table_path(options.table)
    try:
        if options.bench in ("noise", "amp_noise"):
            try:
                with open(path) as handle:
                    text = handle.read()
            except OSError as error:
                raise FigureError(f"cannot read {path}: {error.strerror}") from None
        if options.bench == "amp_noise":
            for name, value in amplifier_noise(text, options.under, options.gain_name).items():
                print(f"{options.prefix}_{name} = {value:.6g}")
            return 0
        if options.bench == "noise":
            folder = os.path.dirname(path)
            paths = load_paths([os.path.join(folder, "run.sp"), os.path.join(folder, "cells.spice")],
                               options.leaf, options.width, options.under)
            share = noise_share(text, paths)
            for name, value in share.items():
                print(f"{options.prefix}_{name} = {value:.6g}")
            return 0
        table = read_table(path)
        if options.bench == "wake":
            figures = wake_figures(table, options.threshold, options.tolerance, options.settle_us,
                                   options.awake_window_us, options.expected_sign, options.window_v)
        else:
            figures, phase = pd_figures(table, options.window)
            print(f"worst power-down phase: {phase}")
    except FigureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
