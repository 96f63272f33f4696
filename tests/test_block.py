"""make block"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
STUB = Path(__file__).parent / "cases" / "flow_stub"
STEPS = ["synth", "floorplan", "place", "cts", "route", "finish"]
CELLS = ["DIV2S_X1", "DIV2SR_X1", "DIV2T_X1"]

# Stand-in for openroad: passes rows.tcl and min_period.tcl, and refuses the fast
# clock and the block with a cell moved up one row
FAKE_OPENROAD = """#!/bin/sh
case "$BLOCK_SDC" in
  *fbdiv_fast.sdc) echo "min_period: u_stage0/CLK runs faster than its min_period"; exit 1 ;;
esac
case "$BLOCK_ODB" in
  *shifted.odb) echo "rows: 1 of 4 instances on DLSite sit on a wrong row pair"; exit 1 ;;
esac
echo "openroad_stub: $*"
"""


def make_block(tmp_path, *settings, missing=()):
    (tmp_path / "build" / "gds").mkdir(parents=True)
    for cell in CELLS:
        if cell not in missing:
            (tmp_path / "build" / "gds" / f"{cell}.gds").write_bytes(b"")
    fake = tmp_path / "fake_bin"
    fake.mkdir()
    (fake / "openroad").write_text(FAKE_OPENROAD)
    (fake / "openroad").chmod(0o755)
    environment = dict(os.environ, PATH=f"{fake}:{os.environ['PATH']}")
    command = ["make", "--no-print-directory", "-f", str(ROOT / "block" / "block.mk"), "block",
               f"FLOW_HOME={STUB}", *settings]
    run = subprocess.run(command, cwd=tmp_path, env=environment, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL, timeout=120)
    sys.stdout.write(run.stdout + run.stderr)
    return run


def test_block_prints_one_line_a_step(tmp_path):
    run = make_block(tmp_path)
    assert run.returncode == 0
    lines = run.stdout.splitlines()
    assert lines[0] == "block: running OpenROAD-flow-scripts into build/block/flow, log in build/block/flow.log"
    for step, line in zip(STEPS, lines[1:7]):
        assert line.startswith(f"block: {step} took ") and line.endswith(" s")
    assert "flow_stub" not in run.stdout + run.stderr
    assert len(lines) < 20

    log = (tmp_path / "build" / "block" / "flow.log").read_text()
    assert all(f"flow_stub: {step} line 200" in log for step in STEPS)
    assert (tmp_path / "build" / "block" / "6_final.odb").is_file()


@pytest.mark.parametrize("step", ["synth", "route"])
def test_block_names_the_failing_step(tmp_path, step):
    run = make_block(tmp_path, f"FAIL_AT={step}")
    assert run.returncode != 0
    assert f"block: {step} failed, see build/block/flow.log" in run.stderr
    assert f"block: {step} took" not in run.stdout
    assert "flow_stub" not in run.stdout + run.stderr
    assert f"flow_stub: {step} fails" in (tmp_path / "build" / "block" / "flow.log").read_text()
    assert not (tmp_path / "build" / "block" / "6_final.odb").exists()


# Stand-in for openroad whose row check passes even the moved cell
LENIENT_OPENROAD = """#!/bin/sh
case "$BLOCK_SDC" in
  *fbdiv_fast.sdc) echo "min_period: u_stage0/CLK runs faster than its min_period"; exit 1 ;;
esac
echo "openroad_stub: $*"
"""


def test_block_fails_when_the_row_check_passes_a_moved_cell(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "FAKE_OPENROAD", LENIENT_OPENROAD)
    run = make_block(tmp_path)
    assert run.returncode != 0
    assert "block: rows.tcl did not refuse a cell moved up one kit row" in run.stderr
    assert "block: wrote" not in run.stdout


def test_block_names_a_missing_cell_layout(tmp_path):
    run = make_block(tmp_path, missing=("DIV2SR_X1",))
    assert run.returncode != 0
    assert "block: build/gds/DIV2SR_X1.gds is missing, run 'make cells' first" in run.stderr
