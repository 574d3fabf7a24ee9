# ----------------------------------------------------------------------
# results_tables.py
# Results tables of the README and datasheet
# ----------------------------------------------------------------------
"""Writes the results tables from the values of a whole sign-off run."""

import argparse
import csv
import json
import os
import re
import sys
import tomllib

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SOURCES = {"layout": "extracted core", "schematic": "schematic", "configured": "own command"}
README_START = "<!-- results: written by tools/results_tables.py -->"
README_END = "<!-- end of results -->"


class ResultsError(Exception):
    pass


# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------
def load(path):
    """A configuration or limits file, by its path from the project's root."""
    try:
        with open(os.path.join(ROOT, path), "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResultsError(f"cannot read {path}: {error}") from None


def read_rows(config):
    """[(name, row)] of the configuration's [[spec]] rows, locked ones first."""
    settings = load(config)
    rows = load(settings["include"]).get("spec", []) if "include" in settings else []
    return [(row["name"], row) for row in rows + settings.get("spec", [])]


def read_values(run):
    """{row: [(where, value, source)]} of the run's spec/values.csv."""
    path = os.path.join(run, "spec", "values.csv")
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise ResultsError(f"cannot read {path}: {error.strerror}") from None
    values = {}
    for number, record in enumerate(records, start=2):
        try:
            value = float(record["value"])
            source = SOURCES[record["netlist"]]
            values.setdefault(record["row"], []).append((record["where"], value, source))
        except (KeyError, TypeError, ValueError):
            raise ResultsError(f"{path}, line {number}: not a row, place, value and netlist") from None
    if not values:
        raise ResultsError(f"{path} holds no value")
    return values


def read_verdicts(run):
    """{row: status} of the spec items of the run's report.json, and its verdict line."""
    path = os.path.join(run, "report.json")
    try:
        with open(path) as handle:
            report = json.load(handle)
        items = report["checks"]["spec"]["items"]
        return {item["name"]: item["status"] for item in items}, report["verdict"]
    except OSError as error:
        raise ResultsError(f"cannot read {path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError):
        raise ResultsError(f"{path} has no spec items and verdict") from None


def cell_views(run):
    """{bench: {cell: "extracted" or "schematic"}}, from how each run folder's cells.spice gives each cell."""
    views = {}
    spec = os.path.join(run, "spec")
    for bench in sorted(os.listdir(spec)) if os.path.isdir(spec) else []:
        found = {}
        for folder in sorted(os.listdir(os.path.join(spec, bench))) if os.path.isdir(os.path.join(spec, bench)) else []:
            try:
                with open(os.path.join(spec, bench, folder, "cells.spice")) as handle:
                    text = handle.read()
            except FileNotFoundError:
                continue
            for line in text.splitlines():
                match = re.match(r"\* (\w+)(, extracted by Magic)?$", line)
                if match:
                    found.setdefault(match[1], set()).add("extracted" if match[2] else "schematic")
        if found:
            views[bench] = {cell: " and ".join(sorted(kinds)) for cell, kinds in found.items()}
    return views


def read_benches(config):
    """{bench: its deck or command}, from the configuration and what it includes."""
    settings = load(config)
    entries = settings.get("bench", []) + (load(settings["include"]).get("bench", []) if "include" in settings else [])
    benches = {}
    for entry in entries:
        run = entry.get("deck") or entry.get("command")
        if not run:
            raise ResultsError(f"bench {entry.get('name')!r} of {config} has neither deck nor command")
        benches[entry["name"]] = run
    return benches


def read_figures(run, bench, names):
    """{name: {corner: value}} of figures that a bench printed in each corner's run folder."""
    found = {name: {} for name in names}
    folders = os.path.join(run, "spec", bench)
    for corner in CORNERS:
        folder = os.path.join(folders, corner)
        if not os.path.isdir(folder):
            continue
        printed = {}
        for log in ("run.log", "post.log", "command.log"):
            try:
                with open(os.path.join(folder, log)) as handle:
                    printed.update(re.findall(r"(?m)^(\w+) = (\S+)$", handle.read()))
            except FileNotFoundError:
                continue
        for name in names:
            try:
                found[name][corner] = float(printed[name])
            except (KeyError, ValueError):
                raise ResultsError(f"{folder} has no number {name}") from None
    if not any(found[name] for name in names):
        raise ResultsError(f"{folders} holds no corner's run")
    return found


TIME_LINE = re.compile(r"^(\w+): wall ([\d.]+) s, CPU ([\d.]+) s user and ([\d.]+) s system, on (\d+) cores$")


def read_time(path):
    """(configuration, cores, wall s, CPU s) from the last line that /usr/bin/time wrote for a sign-off run."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ResultsError(f"cannot read {path}: {error.strerror}") from None
    match = TIME_LINE.match(lines[-1]) if lines else None
    if not match:
        raise ResultsError(f"{path} has no time line of a sign-off run")
    name, wall, user, system, cores = match.groups()
    return name, int(cores), float(wall), float(user) + float(system)


def group_seconds(run):
    """{group: seconds} of the checks of a run's report.json."""
    path = os.path.join(run, "report.json")
    try:
        with open(path) as handle:
            checks = json.load(handle)["checks"]
        return {name: float(check["seconds"]) for name, check in checks.items()}
    except OSError as error:
        raise ResultsError(f"cannot read {path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError):
        raise ResultsError(f"{path} has no checks with their seconds") from None


def time_rows(times, runs):
    """Lines of cells: configuration, cores, wall and CPU minutes, and the minutes of its spec and faults groups."""
    lines = []
    for name, cores, wall, cpu in times:
        if name not in runs:
            raise ResultsError(f"the time of {name} names no given run")
        groups = group_seconds(runs[name])
        spent = [f"{groups[group] / 60:.1f}" if group in groups else "" for group in ("spec", "faults")]
        lines.append([name, str(cores), f"{wall / 60:.1f}", f"{cpu / 60:.1f}", *spent])
    total_cpu = sum(cpu for *_, cpu in times)
    longest = max(wall for _, _, wall, _ in times)
    lines.append(["all, side by side", "", f"{longest / 60:.1f}", f"{total_cpu / 60:.1f}", "", ""])
    return lines


TIME_HEADER = ["Configuration", "Cores", "Wall (min)", "CPU (min)", "Spec group (min)", "Faults group (min)"]


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------
def number(value):
    return f"{value:.4g}"


def limit_text(row):
    bounds = []
    if "min" in row:
        bounds.append(f"at least {number(row['min'])}")
    if "max" in row:
        bounds.append(f"at most {number(row['max'])}")
    text = " and ".join(bounds) or "reported"
    return f"{text} (stretch)" if row.get("stretch") else text


CELL_WORDS = {"radiometer_core": "core", "dband_core": "D-band core", "difference_amp": "amplifier",
              "level_shifter": "level shifters"}


def words_of(cells):
    order = list(CELL_WORDS)
    ranked = sorted(cells, key=lambda cell: (order.index(cell) if cell in order else len(order), cell))
    names = [CELL_WORDS.get(cell, cell) for cell in ranked]
    return " and ".join(names) if len(names) < 3 else ", ".join(names[:-1]) + " and " + names[-1]


def view_text(cells):
    """The view of each block that a run held, for example extracted core with the schematic amplifier."""
    if not cells:
        return "schematic"
    extracted = [cell for cell, view in cells.items() if view == "extracted"]
    schematic = [cell for cell, view in cells.items() if view == "schematic"]
    mixed = [cell for cell, view in cells.items() if view not in ("extracted", "schematic")]
    parts = []
    if extracted:
        parts.append(f"extracted {words_of(extracted)}")
    if schematic:
        parts.append(f"{'the ' if extracted else ''}schematic {words_of(schematic)}")
    text = " with ".join(parts)
    if mixed:
        text += f"{'; ' if text else ''}both views of {words_of(mixed)}"
    return text


def source_text(bench, views, sources):
    """Where a bench's figure comes from: a named source such as the model, and the view of each block."""
    view = view_text(views.get(bench, {}))
    if bench in sources:
        return f"{sources[bench]} ({view})" if bench in views else sources[bench]
    return view


def table_rows(rows, values, verdicts, views=None, sources=None, benches=None):
    """Lines of cells: row, limit, unit, the four corners, samples, bench, source, status."""
    views = views or {}
    sources = sources or {}
    benches = benches or {}
    lines = []
    for name, row in rows:
        measured = values.get(name, [])
        if not measured:
            continue
        at_corner = {}
        for where, value, _ in measured:
            words = where.replace(",", " ").split()
            if len(words) <= 2 and words[0] in CORNERS and "sample" not in where:
                at_corner.setdefault(words[0], value)
        corners = [number(at_corner[corner]) if corner in at_corner else "" for corner in CORNERS]
        samples = sorted(value for where, value, _ in measured if "sample" in where.split(",")[0])
        spread = f"{number(samples[0])} to {number(samples[-1])} ({len(samples)})" if samples else ""
        if row.get("statistic"):
            band = sorted(value for _, value, _ in measured)
            corners = [""] * len(CORNERS)
            spread = f"{number(band[0])} to {number(band[-1])} ({row['statistic']} of {row.get('samples')})"
        bench = row["figure"].split(".")[0]
        deck = f"{bench} ({benches[bench]})" if bench in benches else bench
        lines.append([name, limit_text(row), row.get("unit", ""), *corners, spread, deck, source_text(bench, views, sources),
                      verdicts.get(name, "stretch" if row.get("stretch") else "not judged")])
    return lines


HEADER = ["Row", "Limit", "Unit", *CORNERS, "Mismatch samples", "Bench", "Source", "Status"]


def figure_rows(bench, figures):
    return [[f"{bench}.{name}", *[number(values[corner]) if corner in values else "" for corner in CORNERS]]
            for name, values in figures.items()]


def markdown(lines, header=HEADER):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(text)


def restructured(lines, header=HEADER):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + lines:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" if cell else "     -" for cell in line[1:]]
    return "\n".join(text)


# ----------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------
def replace_block(text, block):
    start, end = text.find(README_START), text.find(README_END)
    if start < 0 or end < start:
        raise ResultsError("the README has no results markers")
    return text[:start] + README_START + "\n" + block + "\n" + text[end:]


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", action="append", required=True, metavar="CONFIG=FOLDER",
                        help="a configuration and the folder of its whole run")
    parser.add_argument("--label", required=True, help="the run, as the tables name it")
    parser.add_argument("--figures", action="append", default=[], metavar="CONFIG=BENCH:NAME,NAME",
                        help="figures of a bench at each corner, for the datasheet only")
    parser.add_argument("--source", action="append", default=[], metavar="BENCH=TEXT",
                        help="the source of a bench's figures where it is not a netlist, such as model")
    parser.add_argument("--time", action="append", default=[], metavar="FILE",
                        help="what /usr/bin/time wrote for one configuration's sign-off run")
    parser.add_argument("--readme", default=os.path.join(ROOT, "README.md"))
    parser.add_argument("--datasheet", default=os.path.join(ROOT, "doc", "results.rst"))
    options = parser.parse_args(arguments)
    try:
        sources = {}
        for pair in options.source:
            bench, _, text = pair.partition("=")
            if not text:
                raise ResultsError(f"a source is BENCH=TEXT, not {pair!r}")
            sources[bench] = text
        markdown_parts, rst_parts = [], []
        for pair in options.run:
            config, _, folder = pair.partition("=")
            if not folder:
                raise ResultsError(f"a run is CONFIG=FOLDER, not {pair!r}")
            verdicts, verdict = read_verdicts(folder)
            lines = table_rows(read_rows(config), read_values(folder), verdicts, cell_views(folder), sources,
                               read_benches(config))
            if not lines:
                raise ResultsError(f"no row of {config} has a value in {folder}")
            title = f"{os.path.basename(config)} (verdict {verdict}, {options.label})"
            markdown_parts.append(f"{title}:\n\n{markdown(lines)}")
            rst_parts.append(f"{title}:\n\n{restructured(lines)}")
        runs = dict(pair.partition("=")[::2] for pair in options.run)
        for request in options.figures:
            config, _, wanted = request.partition("=")
            bench, _, names = wanted.partition(":")
            if config not in runs or not names:
                raise ResultsError(f"figures are CONFIG=BENCH:NAME,NAME of a given run, not {request!r}")
            lines = figure_rows(bench, read_figures(runs[config], bench, names.split(",")))
            rst_parts.append(f"Figures of the {bench} bench of {os.path.basename(config)} ({options.label}):\n\n"
                             f"{restructured(lines, ['Figure', *CORNERS])}")
        if options.time:
            by_name = {os.path.basename(config).removesuffix(".toml"): folder for config, folder in runs.items()}
            lines = time_rows([read_time(path) for path in options.time], by_name)
            table = f"Time of each configuration's sign-off run ({options.label}):"
            markdown_parts.append(f"{table}\n\n{markdown(lines, TIME_HEADER)}")
            rst_parts.append(f"{table}\n\n{restructured(lines, TIME_HEADER)}")
        with open(options.readme) as handle:
            readme = handle.read()
        readme = replace_block(readme, "\n\n".join(markdown_parts))
    except ResultsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(options.readme, "w") as handle:
        handle.write(readme)
    with open(options.datasheet, "w") as handle:
        handle.write(".. Written by tools/results_tables.py from the values of a whole sign-off run. Do not edit.\n\n")
        handle.write("\n\n".join(rst_parts) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
