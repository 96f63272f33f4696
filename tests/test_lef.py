"""LEF writer"""

import klayout.db as db
import pytest

from dual_latch import lef, template as tp


def small_cell():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("TINY")
    layer = {name: layout.layer(*spec) for name, spec in tp.LAYERS.items()}
    cell.shapes(layer["prBoundary"]).insert(db.DBox(0, 0, 0.96, tp.HEIGHT))
    for y in (0.0, tp.HEIGHT):
        cell.shapes(layer["Metal1"]).insert(db.DBox(0, y - 0.22, 0.96, y + 0.22))
    cell.shapes(layer["Metal1"]).insert(db.DBox(0, 3.56, 0.96, 4.0))
    cell.shapes(layer["Metal1"]).insert(db.DBox(0.40, 1.0, 0.56, 2.0))
    cell.shapes(layer["Metal1"]).insert(db.DBox(0.40, 5.0, 0.56, 6.0))
    cell.shapes(layer["Metal2"]).insert(db.DBox(0.38, 1.2, 0.58, 5.8))
    for text, x, y in (("A", 0.48, 1.5), ("VDD", 0.48, 3.78), ("VSS", 0.48, 0.0), ("VSS", 0.48, tp.HEIGHT)):
        cell.shapes(layer["Metal1.text"]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    return layout, cell


def pin_block(text, net):
    start = text.index(f"PIN {net}\n")
    return text[start:text.index(f"END {net}\n", start)]


def test_size_and_site():
    layout, cell = small_cell()
    text = lef.macro(layout, cell, {"A": "INPUT"})
    print(text)
    assert "SIZE 0.960 BY 7.560 ;" in text
    assert "SITE DLSite ;" in text


def test_pin_on_its_own_metal():
    layout, cell = small_cell()
    text = lef.macro(layout, cell, {"A": "INPUT"})
    block = pin_block(text, "A")
    assert "DIRECTION INPUT ;" in block
    assert block.count(" RECT ") == 1
    assert "RECT 0.400 1.000 0.560 2.000 ;" in block
    assert "USE GROUND ;" in pin_block(text, "VSS")
    assert pin_block(text, "VSS").count(" RECT ") == 2


def test_other_metal_under_obs():
    layout, cell = small_cell()
    text = lef.macro(layout, cell, {"A": "INPUT"})
    obs = text[text.index("    OBS"):]
    assert "LAYER Metal1 ;" in obs and "RECT 0.400 5.000 0.560 6.000 ;" in obs
    assert "LAYER Metal2 ;" in obs and "RECT 0.380 1.200 0.580 5.800 ;" in obs
    assert "RECT 0.400 1.000 0.560 2.000 ;" not in obs


def test_port_without_label_fails():
    layout, cell = small_cell()
    with pytest.raises(ValueError, match="no label for B"):
        lef.macro(layout, cell, {"A": "INPUT", "B": "OUTPUT"})


def test_label_off_metal_fails():
    layout, cell = small_cell()
    text_layer = layout.layer(*tp.LAYERS["Metal1.text"])
    cell.shapes(text_layer).insert(db.DText("A", db.DTrans(db.DVector(0.9, 2.5))))
    with pytest.raises(ValueError, match="label A is on no Metal1"):
        lef.macro(layout, cell, {"A": "INPUT"})


def test_missing_boundary_fails():
    layout, cell = small_cell()
    cell.shapes(layout.layer(*tp.LAYERS["prBoundary"])).clear()
    with pytest.raises(ValueError, match="no prBoundary"):
        lef.macro(layout, cell, {"A": "INPUT"})


def with_vias(layout, cell):
    """Join pin A's Metal1 to the Metal2 line, and that line to the upper Metal1 piece."""
    via = layout.layer(*tp.LAYERS["Via1"])
    cell.shapes(via).insert(db.DBox(0.385, 1.405, 0.575, 1.595))
    cell.shapes(via).insert(db.DBox(0.385, 5.405, 0.575, 5.595))
    return layout, cell


def test_pin_takes_the_metal_joined_through_via1():
    layout, cell = with_vias(*small_cell())
    text = lef.macro(layout, cell, {"A": "INPUT"})
    block = pin_block(text, "A")
    assert "RECT 0.400 1.000 0.560 2.000 ;" in block and "RECT 0.400 5.000 0.560 6.000 ;" in block
    assert "LAYER Metal2 ;" in block and "RECT 0.380 1.200 0.580 5.800 ;" in block
    obs = text[text.index("    OBS"):]
    assert "LAYER Metal2 ;" not in obs and "RECT 0.400 5.000 0.560 6.000 ;" not in obs
    assert "LAYER Via1 ;" in obs and "RECT 0.385 1.405 0.575 1.595 ;" in obs


def test_metal2_without_a_via_stays_under_obs():
    layout, cell = small_cell()
    via = layout.layer(*tp.LAYERS["Via1"])
    # A via at the far piece alone joins it to Metal2, but not to A
    cell.shapes(via).insert(db.DBox(0.385, 5.405, 0.575, 5.595))
    text = lef.macro(layout, cell, {"A": "INPUT"})
    assert "LAYER Metal2 ;" not in pin_block(text, "A")
    obs = text[text.index("    OBS"):]
    assert "RECT 0.380 1.200 0.580 5.800 ;" in obs and "RECT 0.400 5.000 0.560 6.000 ;" in obs
