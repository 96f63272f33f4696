"""LEF writer"""

from pathlib import Path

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


GRID_LEF = """MACRO TINY
    PIN A
        DIRECTION INPUT ;
        PORT
        LAYER Metal1 ;
        RECT 0.400 1.200 0.560 1.700 ;
        RECT 0.950 0.800 1.100 0.900 ;
        LAYER Metal2 ;
        RECT 0.000 0.000 4.000 4.000 ;
        END
    END A
END TINY
"""


def test_pin_rectangles_take_one_layer():
    assert lef.pin_rectangles(GRID_LEF, "A") == [(0.4, 1.2, 0.56, 1.7), (0.95, 0.8, 1.1, 0.9)]


def test_pin_rectangles_refuse_a_missing_pin():
    with pytest.raises(ValueError, match="no pin B"):
        lef.pin_rectangles(GRID_LEF, "B")


def test_pin_rectangles_refuse_a_garbled_rect():
    with pytest.raises(ValueError, match="unparsed"):
        lef.pin_rectangles(GRID_LEF.replace("RECT 0.950 0.800 1.100 0.900", "RECT 0.950 0.800 1.100"), "A")


def test_grid_crossings_count_points_on_the_metal():
    # x = 0.48 and y = 1.26, 1.68 on the first box; x = 0.96, y = 0.84 on the second
    assert lef.grid_crossings(lef.pin_rectangles(GRID_LEF, "A")) == [(0.48, 1.26), (0.48, 1.68), (0.96, 0.84)]


def test_grid_crossings_just_past_each_edge():
    assert lef.grid_crossings([(0.481, 1.0, 0.6, 1.3)]) == []
    assert lef.grid_crossings([(0.3, 1.0, 0.479, 1.3)]) == []
    assert lef.grid_crossings([(0.3, 1.261, 0.6, 1.6)]) == []
    assert lef.grid_crossings([(0.3, 1.0, 0.6, 1.259)]) == []
    assert lef.grid_crossings([(0.48, 1.26, 0.6, 1.3)]) == [(0.48, 1.26)]


@pytest.mark.parametrize("path", sorted(Path(__file__).parent.parent.glob("lef/DIV*.lef")), ids=lambda p: p.stem)
def test_committed_signal_pins_cover_two_crossings(path):
    text = path.read_text()
    pins = [line.split()[1] for line in text.splitlines() if line.strip().startswith("PIN ")]
    signals = [pin for pin in pins if pin not in ("VDD", "VSS")]
    assert signals
    for pin in signals:
        points = lef.grid_crossings(lef.pin_rectangles(text, pin))
        print(f"{path.stem} {pin}: {len(points)} crossings in Metal1 {points}")
        assert len(points) >= 2, f"{path.stem} pin {pin} covers {len(points)} grid crossings in Metal1"
