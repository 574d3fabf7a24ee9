# ----------------------------------------------------------------------
# results_tables.py
# Results tables of the README and datasheet
# ----------------------------------------------------------------------
"""Writes the results tables from the values of a whole sign-off run."""

import argparse
import csv
import json
import os
import sys
import tomllib

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SOURCES = {"layout": "extracted core", "schematic": "schematic"}
README_START = "<!-- results: written by tools/results_tables.py -->"
README_END = "<!-- end of results -->"


class ResultsError(Exception):
    pass


# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------
def read_rows(config):
    """[(name, row)] of the configuration's [[spec]] rows, locked ones first."""
    def load(path):
        try:
            with open(os.path.join(ROOT, path), "rb") as handle:
                return tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ResultsError(f"cannot read {path}: {error}") from None

    settings = load(config)
    rows = load(settings["include"]).get("spec", []) if "include" in settings else []
    return [(row["name"], row) for row in rows + settings.get("spec", [])]


def read_values(run):
    """{row: {where: (value, source)}} of the run's spec/values.csv."""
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
            values.setdefault(record["row"], {})[record["where"]] = (value, source)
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


def table_rows(rows, values, verdicts):
    """Lines of cells: row, limit, unit, the four corners, samples, source, status."""
    lines = []
    for name, row in rows:
        measured = values.get(name, {})
        if not measured:
            continue
        corners = [number(measured[corner][0]) if corner in measured else "" for corner in CORNERS]
        samples = sorted(value for where, (value, _) in measured.items() if "sample" in where)
        spread = f"{number(samples[0])} to {number(samples[-1])} ({len(samples)})" if samples else ""
        if row.get("samples") and not row.get("statistic"):
            corners = [""] * len(CORNERS)
        elif row.get("statistic"):
            corners, spread = [""] * len(CORNERS), f"{number(measured[next(iter(measured))][0])} ({row['statistic']})"
        sources = sorted({source for _, source in measured.values()})
        lines.append([name, limit_text(row), row.get("unit", ""), *corners, spread, " and ".join(sources),
                      verdicts.get(name, "not judged")])
    return lines


HEADER = ["Row", "Limit", "Unit", *CORNERS, "Mismatch samples", "Netlist", "Status"]


def markdown(lines):
    text = ["| " + " | ".join(HEADER) + " |", "|" + "---|" * len(HEADER)]
    text += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(text)


def restructured(lines):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for line in [HEADER] + lines:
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
    parser.add_argument("--readme", default=os.path.join(ROOT, "README.md"))
    parser.add_argument("--datasheet", default=os.path.join(ROOT, "doc", "results.rst"))
    options = parser.parse_args(arguments)
    try:
        markdown_parts, rst_parts = [], []
        for pair in options.run:
            config, _, folder = pair.partition("=")
            if not folder:
                raise ResultsError(f"a run is CONFIG=FOLDER, not {pair!r}")
            verdicts, verdict = read_verdicts(folder)
            lines = table_rows(read_rows(config), read_values(folder), verdicts)
            if not lines:
                raise ResultsError(f"no row of {config} has a value in {folder}")
            title = f"{os.path.basename(config)} (verdict {verdict}, {options.label})"
            markdown_parts.append(f"{title}:\n\n{markdown(lines)}")
            rst_parts.append(f"{title}:\n\n{restructured(lines)}")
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
