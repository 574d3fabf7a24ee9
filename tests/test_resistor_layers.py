# ----------------------------------------------------------------------
# test_resistor_layers.py
# Tests of the resistor layer step on a small GDS
# ----------------------------------------------------------------------
import os
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import resistor_layers  # noqa: E402


def um(layout, *values):
    return [round(value / layout.dbu) for value in values]


def write_resistors(path):
    """Two rhigh bodies 0.5 um apart in one cell, one rppd and a MOS-like
    cell with poly that must stay untouched."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    cells = {
        "rhigh_A1": [(0, 0), (2.5, 0)],
        "rppd_B2": [(0, 0)],
        "sg13_hv_nmos_C3": [(0, 0)],
    }
    for offset, (name, bodies) in enumerate(cells.items()):
        cell = layout.create_cell(name)
        for x, y in bodies:
            cell.shapes(layout.layer(*resistor_layers.POLYRES)).insert(
                db.Box(*um(layout, x, y + 0.5, x + 2, y + 10.5)))
            for head in (y, y + 10.5):
                cell.shapes(layout.layer(*resistor_layers.GATPOLY)).insert(
                    db.Box(*um(layout, x, head, x + 2, head + 0.5)))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(*um(layout, 10 * offset, 0)))))
    layout.write(str(path))


def layer_region(layout, name, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(layout.cell(name).shapes(index))


def test_layers_added(tmp_path):
    source = tmp_path / "in.gds"
    target = tmp_path / "out.gds"
    write_resistors(source)
    changed = resistor_layers.add_layers(str(source), str(target))
    assert sorted(changed) == ["rhigh_A1", "rppd_B2"]

    layout = db.Layout()
    layout.read(str(target))
    block = layer_region(layout, "rhigh_A1", resistor_layers.EXTBLOCK)
    assert (layer_region(layout, "rhigh_A1", resistor_layers.NSD) ^ block).is_empty()
    assert not layer_region(layout, "rppd_B2", resistor_layers.EXTBLOCK).is_empty()
    assert layer_region(layout, "rppd_B2", resistor_layers.NSD).is_empty()
    assert layer_region(layout, "sg13_hv_nmos_C3", resistor_layers.EXTBLOCK).is_empty()

    # The 0.5 um gap between the two bodies closes to one block, grown 0.18 um
    assert block.count() == 1
    assert block.bbox() == db.Box(*um(layout, -0.18, -0.18, 4.68, 11.18))


def test_missing_input_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        resistor_layers.add_layers(str(tmp_path / "absent.gds"), str(tmp_path / "out.gds"))
