# ----------------------------------------------------------------------
# burst_area.py
# Settled responsivity from the area of a burst's response
# ----------------------------------------------------------------------
"""Settled responsivity of the main bench from the area of out's excursion after an RF burst."""

import argparse
import sys

import netlist
from figures import FigureError, column, crossing, print_figures, read_table, table_path, value_at, window_average


def area(time, values, start, stop):
    return window_average(time, values, start, stop) * (stop - start)


def rf_span(time, rf):
    """First and last time at which the RF source exceeds 1% of its peak."""
    peak = max(abs(value) for value in rf)
    if not peak > 0:
        raise FigureError("the RF source is silent over the whole run")
    active = [moment for moment, value in zip(time, rf) if abs(value) > 0.01 * peak]
    return active[0], active[-1]


def burst_figures(table, start, length, power, first=1e-9, last=5e-9, rest=100e-9, stop=None):
    if not (length > 0 and power > 0 and 0 < first <= length and 0 < last <= length and rest > 0):
        raise FigureError("the burst length, power and windows must be positive, and the windows within the burst")
    time = column(table, "time")
    excursion = [out - vref for out, vref in zip(column(table, "out"), column(table, "vref"))]
    emitter = column(table, "i_emitter")
    end = time[-1] if stop is None else stop
    burst_end = start + length

    # Burst against the RF source
    # A table from a deck whose burst differs from the arguments fails here,
    # because its area would be divided by the wrong energy.
    rf_first, rf_last = rf_span(time, column(table, "rf"))
    if abs(rf_first - start) > 0.01 * length or abs(rf_last - burst_end) > 0.01 * length:
        raise FigureError(f"the RF source runs from {rf_first:g} to {rf_last:g} s, "
                          f"not {start:g} to {burst_end:g} s")

    # Ready before the burst
    ready = column(table, "ready")
    ready_rise = crossing(time, ready, max(ready) / 2, rising=True)
    if ready_rise >= start:
        raise FigureError(f"ready rises at {ready_rise:g} s, after the burst starts at {start:g} s")

    # Rest values
    if start - rest < time[0] or end <= burst_end:
        raise FigureError("the table does not hold the rest window before the burst and the settling after it")
    out_rest = window_average(time, excursion, start - rest, start)
    emitter_rest = window_average(time, emitter, start - rest, start)

    # Rectified current
    first_current = window_average(time, emitter, start, start + first) - emitter_rest
    last_current = window_average(time, emitter, burst_end - last, burst_end) - emitter_rest
    burst_current = window_average(time, emitter, start, burst_end) - emitter_rest
    if min(abs(burst_current), abs(last_current)) <= 1e-6 * abs(emitter_rest):
        raise FigureError("Q1 carries no rectified current in the burst")

    # Areas of the excursion and of the detector's current
    # Q1's charge is taken over the same window as out's area, because the
    # match rings on for about a nanosecond after the burst and its
    # rectified current goes on with it.
    response = area(time, excursion, start, end) - out_rest * (end - start)
    charge = area(time, emitter, start, end) - emitter_rest * (end - start)
    peak = max((value - out_rest for moment, value in zip(time, excursion) if start <= moment <= end), key=abs)
    if peak == 0:
        raise FigureError("out does not move after the burst")
    tail = value_at(time, excursion, end) - out_rest

    # Drift before the burst
    # A drift that goes on at the rate of the microsecond before the burst
    # adds a triangle to the area, given as a share of it.
    drift_from = max(time[0], start - 1e-6)
    drift_rate = (value_at(time, excursion, start) - value_at(time, excursion, drift_from)) / (start - drift_from)
    drift_area = drift_rate * (end - start) ** 2 / 2

    return {
        "resp_mvw": response / (power * length) / 1e6,
        "zt_kohm": response / charge / 1e3,
        "i_rect_first_na": first_current * 1e9,
        "i_rect_last_na": last_current * 1e9,
        "i_rect_ratio": first_current / last_current,
        "out_rest_mv": out_rest * 1e3,
        "out_peak_mv": peak * 1e3,
        "out_tail_pct": tail / peak * 100,
        "out_drift_pct": drift_area / response * 100,
        "ready_to_burst_us": (start - ready_rise) * 1e6,
        "burst_start_us": start * 1e6,
        "burst_ns": length * 1e9,
    }


def spice_value(text):
    try:
        return netlist.spice_number(text)
    except netlist.NetlistError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata table with out, vref, ready, rf and i_emitter")
    parser.add_argument("--start", type=spice_value, required=True, help="burst start, such as 12u")
    parser.add_argument("--length", type=spice_value, required=True, help="burst length, such as 25n")
    parser.add_argument("--power", type=spice_value, required=True, help="available RF power, such as 100n")
    parser.add_argument("--first", type=spice_value, default=1e-9, help="early window of the rectified current")
    parser.add_argument("--last", type=spice_value, default=5e-9, help="late window of the rectified current")
    parser.add_argument("--rest", type=spice_value, default=100e-9, help="rest window before the burst")
    parser.add_argument("--stop", type=spice_value, help="end of the area, the table's end unless given")
    options = parser.parse_args(arguments)
    path = table_path(options.table)
    try:
        figures = burst_figures(read_table(path), options.start, options.length, options.power,
                                options.first, options.last, options.rest, options.stop)
    except FigureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
