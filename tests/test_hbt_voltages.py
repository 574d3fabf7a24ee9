# ----------------------------------------------------------------------
# test_hbt_voltages.py
# Known-answer tests of the HBT voltage figure
# ----------------------------------------------------------------------
import array
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import hbt_voltages  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
NODES = ["vdd", "c2", "xtop.ca", "xtop.ba", "xtop.bb", "xtop.ea", "xtop.cc"]


def write_raw(path, columns, points=4):
    names = ["time"] + list(columns)
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\tv({name})\tvoltage" if index else "\t0\ttime\ttime" for index, name in enumerate(names)]
    values = array.array("d")
    for point in range(points):
        values.append(point * 1e-9)
        values.extend(columns[name][point] for name in columns)
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode())
        handle.write(values.tobytes())


def run_folder(tmp_path, peaks):
    """A run whose nodes are all 0.5 V but for the given peaks at one point."""
    shutil.copy(os.path.join(CASES, "hbt_run.sp"), tmp_path / "run.sp")
    shutil.copy(os.path.join(CASES, "hbt_cells.spice"), tmp_path / "cells.spice")
    columns = {name: [0.5] * 4 for name in NODES}
    for name, value in peaks.items():
        columns[name][2] = value
    write_raw(tmp_path / "run.raw", columns)
    return tmp_path


def figure(folder, capsys):
    code = hbt_voltages.main([str(folder / "run.raw"), "--netlist", str(folder / "run.sp"),
                              "--netlist", str(folder / "cells.spice")])
    return code, capsys.readouterr()


def test_devices_and_nodes_of_the_netlist():
    top, cells = hbt_voltages.netlist.read_netlists([os.path.join(CASES, "hbt_run.sp"), os.path.join(CASES, "hbt_cells.spice")])
    assert hbt_voltages.hbt_terminals(top, cells) == [
        ("xtop.xqa", "xtop.ca", "xtop.ba", "0"),
        ("xtop.xqb", "c2", "xtop.bb", "xtop.ea"),
        ("xtop.qc", "xtop.cc", "xtop.bb", "xtop.ea")]


def test_largest_voltage_known_answer(tmp_path, capsys):
    code, output = figure(run_folder(tmp_path, {"xtop.ca": 1.3}), capsys)
    assert code == 0
    assert "vhbt_max_v = 1.3\n" in output.out
    assert "Vce of xtop.xqa" in output.out


@pytest.mark.parametrize("first, second", [(1.1, 1.7), (1.7, 1.1)])
def test_worst_device_in_both_orders(tmp_path, capsys, first, second):
    # Vbc of xqb is c2 - bb, Vbe of qc is bb - ea with ea at 0.5 V.
    code, output = figure(run_folder(tmp_path, {"c2": first + 0.5, "xtop.cc": second + 0.5}), capsys)
    assert code == 0
    assert f"vhbt_max_v = {max(first, second):g}\n" in output.out
    assert ("xtop.xqb" if first > second else "xtop.qc") in output.out


def test_ground_emitter_counts_from_zero(tmp_path, capsys):
    code, output = figure(run_folder(tmp_path, {"xtop.ba": -0.9}), capsys)
    assert code == 0
    assert "vhbt_max_v = 1.4\n" in output.out


def test_missing_raw_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, {})
    os.remove(folder / "run.raw")
    code, output = figure(folder, capsys)
    assert code == 1 and "cannot read" in output.err


def test_missing_node_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, {})
    columns = {name: [0.5] * 4 for name in NODES if name != "xtop.ea"}
    write_raw(folder / "run.raw", columns)
    code, output = figure(folder, capsys)
    assert code == 1 and "no voltage of node xtop.ea" in output.err


def test_truncated_raw_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, {})
    data = open(folder / "run.raw", "rb").read()
    open(folder / "run.raw", "wb").write(data[:-20])
    code, output = figure(folder, capsys)
    assert code == 1 and "ends before" in output.err


def test_netlist_without_hbt_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, {})
    (folder / "cells.spice").write_text(".subckt pair vdd shared vss\nXR vdd shared vss rhigh w=2u l=10u\n.ends pair\n")
    code, output = figure(folder, capsys)
    assert code == 1 and "no npn13G2" in output.err


def test_other_kit_hbt_is_not_counted(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(open(os.path.join(CASES, "hbt_cells.spice")).read().replace(
        "XR    vdd ca  vss rhigh", "XL    ca ba vss vss npn13G2L Nx=1\nXR    vdd ca  vss rhigh"))
    top, found = hbt_voltages.netlist.read_netlists([os.path.join(CASES, "hbt_run.sp"), str(cells)])
    assert [path for path, *_ in hbt_voltages.hbt_terminals(top, found)] == ["xtop.xqa", "xtop.xqb", "xtop.qc"]
