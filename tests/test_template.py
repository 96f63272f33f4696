"""Template edges against the kit's inverter"""

import os
from pathlib import Path

import klayout.db as db
import pytest

from dual_latch import template as tp

KIT_GDS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


@pytest.fixture(scope="module")
def inverter():
    assert KIT_GDS.is_file(), f"kit layout missing at {KIT_GDS}"
    layout = db.Layout()
    layout.read(str(KIT_GDS))
    cell = layout.cell("sg13g2_inv_1")
    assert cell is not None

    def boxes(name):
        index = layout.find_layer(*tp.LAYERS[name])
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        return [p.bbox().to_dtype(layout.dbu) for p in region.each()]

    return boxes, cell.dbbox()


def spans(boxes, y0, y1, width):
    """Boxes reaching from y0 to y1 over the whole cell width."""
    return [b for b in boxes if abs(b.bottom - y0) < 1e-6 and abs(b.top - y1) < 1e-6
            and b.left <= 0 and b.right >= width]


def test_rails(inverter):
    boxes, _ = inverter
    width = 1.44
    half = tp.RAIL_WIDTH / 2
    metal = [b for b in boxes("Metal1.pin")]
    assert spans(metal, -half, half, width)
    assert spans(metal, tp.ROW_HEIGHT - half, tp.ROW_HEIGHT + half, width)


def test_nwell(inverter):
    boxes, _ = inverter
    wells = boxes("NWell")
    assert len(wells) == 1
    assert wells[0].bottom == pytest.approx(tp.NWELL_Y[0])
    assert wells[0].left == pytest.approx(-tp.NWELL_OVERHANG)
    # A kit row mirrored above spans our upper well edge and overlaps the lower well
    mirrored = (2 * tp.ROW_HEIGHT - wells[0].top, 2 * tp.ROW_HEIGHT - wells[0].bottom)
    assert mirrored[1] == pytest.approx(tp.NWELL_Y[1])
    assert mirrored[0] < wells[0].top


def test_psd(inverter):
    boxes, _ = inverter
    implants = boxes("pSD")
    assert spans([b.enlarged(0, 0) for b in implants], -tp.PTIE_PSD_HALF, tp.PTIE_PSD_HALF, 1.44 - tp.PSD_OVERHANG)
    assert any(b.bottom == pytest.approx(tp.PSD_LOWER_Y[0]) and b.top == pytest.approx(tp.PSD_LOWER_Y[1])
               and b.left == pytest.approx(-tp.PSD_OVERHANG) for b in implants)
    assert tp.PSD_UPPER_Y == pytest.approx((tp.HEIGHT - tp.PSD_LOWER_Y[1], tp.HEIGHT - tp.PSD_LOWER_Y[0]))


def test_tie_strips(inverter):
    boxes, _ = inverter
    half = tp.TIE_HEIGHT / 2
    active = boxes("Activ")
    assert spans(active, -half, half, 1.44)
    assert spans(active, tp.ROW_HEIGHT - half, tp.ROW_HEIGHT + half, 1.44)


def test_site_grid(inverter):
    _, bbox = inverter
    assert tp.width_for_sites(3) == pytest.approx(1.44)
    assert tp.HEIGHT == pytest.approx(2 * 3.78)
