"""Cell generation"""

import shutil
import tempfile
from pathlib import Path

from . import devices, lef, modular, static, tspc
from .devices import GenerationError
from .layout import Builder

CELLS = {
    "DIV2S_X1": static.div2s_x1_plan,
    "DIV2SR_X1": static.div2sr_x1_plan,
    "DIV2T_X1": tspc.div2t_x1_plan,
    "DIV23_X1": modular.div23_x1_plan,
}

# A cell moves from PLANNED to CELLS when it is built
PLANNED = ("DIV2S_X2", "DIV2T_X2", "DIV2CML_NKA", "DIV2CML_KA")


def require_built(name):
    if name in PLANNED:
        raise GenerationError(f"{name} is not built yet; built cells: {', '.join(sorted(CELLS))}")
    if name not in CELLS:
        raise GenerationError(f"unknown cell {name}; known cells: {', '.join(sorted(CELLS))}")


def plan_for(name):
    require_built(name)
    return CELLS[name]()


def writable(folder):
    try:
        folder.mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryFile(dir=folder):
            pass
    except OSError as error:
        raise GenerationError(f"output folder {folder} is not writable: {error.strerror or error}")


def generate(name, out_dir, kit="ihp-sg13g2"):
    """Write OUT/gds/NAME.gds, OUT/lef/NAME.lef and OUT/lef/dual_latch.lef."""
    plan = plan_for(name)
    out_dir = Path(out_dir)
    gds_path = out_dir / "gds" / f"{name}.gds"
    lef_path = out_dir / "lef" / f"{name}.lef"
    site_path = out_dir / "lef" / "dual_latch.lef"

    # Check every output folder before Magic fills the device cache
    for folder in (out_dir, gds_path.parent, lef_path.parent, out_dir / "devices"):
        writable(folder)

    for stale in (gds_path, lef_path):
        stale.unlink(missing_ok=True)

    print(f"dl gen: {name}: devices with Magic")
    mos = {(d.model, d.w): devices.Mos(d.model, d.w) for d in plan.devices}
    ties = {kind: devices.Tie(kind, plan.width) for kind in ("psc", "nsc")}
    paths = devices.build([*mos.values(), *ties.values()], out_dir / "devices", kit)

    print(f"dl gen: {name}: placing and wiring")
    builder = Builder(plan, {key: paths[spec] for key, spec in mos.items()},
                             {kind: paths[spec] for kind, spec in ties.items()})
    cell_layout = builder.build()

    with tempfile.TemporaryDirectory(dir=out_dir) as scratch:
        scratch = Path(scratch)
        cell_layout.layout.write(str(scratch / gds_path.name))
        lef.write_cell(scratch / lef_path.name, cell_layout.layout, cell_layout.cell, plan.directions)
        lef.write_site(scratch / site_path.name)
        for path in (gds_path, lef_path, site_path):
            path.parent.mkdir(parents=True, exist_ok=True)
            shutil.move(str(scratch / path.name), path)
    print(f"dl gen: {name}: wrote {gds_path} and {lef_path}")
    return gds_path, lef_path
