"""Hand estimate inputs of DIV2T_X1's shortest hold"""

# Writes tests/cases/div2t_x1_hold.json for tests/test_tog_fmin.py from ngspice
# operating points of one DIV2T_X1 with CLK held low and X forced by a source:
# the current that the source takes from X (the net leakage into the floating
# node), Q's level, and the capacitances of the devices on X, at each forced
# level from X's start to past the level where Q leaves its 5% band. Run it from
# the project's root with the netlist, the corner and the bench's figure:
#   python3 tests/cases/div2t_x1_hold.py build/extracted/DIV2T_X1.spice ss \
#       --hold-s 1.59e-5 --run "signoff sim ... at commit ..."

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

CORNERS = {"tt": ("tt", "typ", 1.2, 25), "ss": ("ss", "wcs", 1.08, 125)}
NODE = "x"
STEPS = 40

# The kit's PSP model reports its overlap capacitances apart from cgg, cdd and css
TERMINAL_PARTS = {"g": ("cgg", "cgdol", "cgsol"), "d": ("cdd", "cjd", "cgdol"), "s": ("css", "cjs", "cgsol")}
QUANTITIES = sorted({part for parts in TERMINAL_PARTS.values() for part in parts})


def devices_on(netlist, node):
    """Each transistor of the cell with the terminals it has on node, from the netlist's lines."""
    found = {}
    wiring = 0.0
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        name = words[0].lower()
        if name.startswith("x") and len(words) > 5 and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            terminals = [word.lower() for word in words[1:5]]
            on = [kind for kind, net in zip(("d", "g", "s"), terminals) if net == node]
            if on:
                found[name] = {"model": words[5], "terminals": on}
        elif name.startswith("c") and node in (words[1].lower(), words[2].lower()):
            wiring += float(words[3].replace("f", "e-15").replace("a", "e-18"))
    return found, wiring


def deck(netlist, corner, devices, level):
    process, res, vdd, temp = CORNERS[corner]
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    probes = []
    for name, device in devices.items():
        inner = f"n.xd.{name}.n{device['model']}"
        probes += [f"@{inner}[{quantity}]" for quantity in QUANTITIES]
    lines = [f"* {Path(netlist).name} at {corner} with X forced",
             f".lib {models / 'cornerMOSlv.lib'} mos_{process}",
             f".include {Path(netlist).resolve()}",
             f".temp {temp}",
             f"vdd vdd 0 {vdd}", "vclk clk 0 0", "xd clk q q_n vdd 0 DIV2T_X1",
             f"vforce xd.{NODE} 0 {level}",
             ".control", "set num_threads=1", "op",
             "let taken = i(vforce)", "echo HOLD taken $&taken", "let level_q = v(q)", "echo HOLD q $&level_q"]
    for probe in probes:
        lines += [f"let value = {probe}", f"echo HOLD {probe} $&value"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_point(netlist, corner, devices, level):
    with tempfile.TemporaryDirectory() as scratch:
        init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        (Path(scratch) / ".spiceinit").write_text(init.read_text())
        (Path(scratch) / "op.sp").write_text(deck(netlist, corner, devices, level))
        run = subprocess.run(["ngspice", "-b", "op.sp"], cwd=scratch, capture_output=True, text=True,
                             env=dict(os.environ, PDK="ihp-sg13g2"), timeout=120)
    values = dict(re.findall(r"(?m)^HOLD (\S+) (\S+)$", run.stdout))
    if run.returncode != 0 or "taken" not in values:
        sys.exit(f"div2t_x1_hold: ngspice failed at X = {level} V:\n{run.stdout[-2000:]}")
    return {key: float(value) for key, value in values.items()}


def capacitance(devices, values):
    """The devices' capacitance on X: each gate's and each diffusion's intrinsic, overlap and junction parts."""
    total = 0.0
    for name, device in devices.items():
        inner = f"n.xd.{name}.n{device['model']}"
        for terminal in device["terminals"]:
            total += sum(values[f"@{inner}[{part}]"] for part in TERMINAL_PARTS[terminal])
    return total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("corner", choices=CORNERS)
    parser.add_argument("--hold-s", type=float, required=True, help="the bench's shortest hold, CLK low and Q high")
    parser.add_argument("--run", required=True, help="the run that gave --hold-s")
    parser.add_argument("--out", default="tests/cases/div2t_x1_hold.json")
    arguments = parser.parse_args()

    # Sweep X from ground to half the supply
    vdd = CORNERS[arguments.corner][2]
    devices, wiring = devices_on(arguments.netlist, NODE)
    print(f"div2t_x1_hold: {len(devices)} devices on X, {wiring * 1e15:.3f} fF of wiring", flush=True)
    sweep = []
    for step in range(STEPS + 1):
        level = vdd / 2 * step / STEPS
        values = operating_point(arguments.netlist, arguments.corner, devices, level)
        sweep.append({"x_v": level, "leakage_a": values["taken"], "q_v": values["q"],
                      "devices_f": capacitance(devices, values)})
        print(f"div2t_x1_hold: X at {level:.3f} V takes {values['taken']:.4g} A, Q at {values['q']:.4f} V", flush=True)

    Path(arguments.out).write_text(json.dumps({
        "netlist": arguments.netlist, "corner": arguments.corner, "vdd": vdd,
        "stop": "CLK low, Q high", "node": "X", "wiring_f": wiring,
        "devices": devices, "sweep": sweep,
        "bench_hold_s": arguments.hold_s, "bench_run": arguments.run}, indent=1) + "\n")
    print(f"div2t_x1_hold: wrote {arguments.out}")


if __name__ == "__main__":
    main()
