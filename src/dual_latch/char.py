"""Characterisation with ngspice"""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import measure
from .generate import CELLS, plan_for

SLEWS_NS = [0.02, 0.08, 0.16, 0.32, 0.64]
LOADS_PF = [0.001, 0.005, 0.015, 0.03, 0.06]
SEARCH_STEPS = 6
PERIOD_SLEWS = 2

# A straight ramp spans the 20-80% slew over 60% of the swing
RAMP_PER_SLEW = 1 / 0.6
START_NS = 0.2
SETTLE_NS = 1.0
SETTLE_NS_PER_PF = 80.0
WAVES = ["v(clk)", "v(q)", "v(q_n)", "i(vvdd)", "i(vclk)"]


class CharError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str

    @property
    def library(self):
        volts = f"{self.vdd:.2f}".replace(".", "p")
        return f"dual_latch_{self.name}_{volts}V_{self.temp:g}C"


CORNERS = {
    "typ": Corner("typ", "tt", 1.2, 25, "typ"),
    "slow": Corner("slow", "ss", 1.08, 125, "wcs"),
}
SIGNOFF_CORNERS = {"tt": "typ", "ss": "slow"}


def corner_for(name):
    if name not in CORNERS:
        raise CharError(f"unknown corner {name}; known corners: {', '.join(CORNERS)}")
    return CORNERS[name]


def extract(config="signoff/dual-latch.toml"):
    print(f"dl char: signoff extract {config}", flush=True)
    try:
        run = subprocess.run(["signoff", "extract", config], stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise CharError("signoff is not on PATH")
    if run.returncode != 0:
        raise CharError(f"signoff extract exited with {run.returncode}")


def model_lines(corner):
    models = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/ngspice/models"
    return [f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}",
            f".lib {models / 'cornerRES.lib'} res_{corner.res}"]


def node_values(plan, nodes, vdd):
    """Ports by name and inner nets inside the cell, at 0 or vdd."""
    values = []
    for net, level in nodes.items():
        node = f"v({net.lower()})" if net in plan.directions else f"v(xdut.{net.lower()})"
        values.append(f"{node}={vdd if level == 'vdd' else 0}")
    return " ".join(values)


def initial_conditions(plan, vdd):
    return ".ic " + node_values(plan, plan.start, vdd)


def bench(plan, netlist, corner, source, header=None, start=None):
    """A testbench of one cell; header replaces the models, temperature and vdd when given."""
    ports = " ".join(port.lower() for port in plan.ports)
    if header is None:
        lines = [f"* {plan.name} at {corner.name}", *model_lines(corner), f".include {netlist}",
                 f".param vdd={corner.vdd}", f".temp {corner.temp}"]
    else:
        lines = [f"* {plan.name} at {corner.name}", f".include {header}", f".include {netlist}"]
    lines += [f".param slew=0.02n load=0.001p t1={START_NS}n wh=2n wl=2n period=1n",
              ".param ramp={slew*%g}" % RAMP_PER_SLEW,
              "vvdd vdd 0 {vdd}", "vvss vss 0 0", source,
              "vclk clks clk 0", f"xdut {ports} {plan.name}"]
    lines += [f"cload_{pin.lower()} {pin.lower()} 0 {{load}}" for pin in plan.outputs]
    lines += [start or initial_conditions(plan, corner.vdd),
              ".option method=gear reltol=1e-4 abstol=1e-15", ".end"]
    return "\n".join(lines) + "\n"


# Clock of three edges: up at t1, down after wh, up again after wl, each a straight ramp
EDGES = ("bclk clks 0 v={vdd}*max(min(max(0,min(1,(time-t1)/ramp)),"
         "1-max(0,min(1,(time-t1-wh)/ramp))),max(0,min(1,(time-t1-wh-wl)/ramp)))")
PULSES = "vpulse clks 0 pulse(0 {vdd} {t1} {ramp} {ramp} {period/2-ramp} {period})"


@dataclass
class Point:
    slew: float
    load: float
    wh: float
    wl: float
    stop: float
    start: float = START_NS

    @property
    def ramp(self):
        return self.slew * RAMP_PER_SLEW

    def edges(self):
        return self.start, self.start + self.wh, self.start + self.wh + self.wl


def table_point(slew, load):
    hold = SETTLE_NS + slew * RAMP_PER_SLEW + SETTLE_NS_PER_PF * load
    return Point(slew, load, hold, hold, START_NS + 3 * hold)


def step_for(slew):
    return max(0.001, min(0.005, slew * RAMP_PER_SLEW / 20))


def run_lines(point, wave_file):
    return [f"alterparam slew={point.slew}n", f"alterparam load={point.load}p",
            f"alterparam t1={point.start}n",
            f"alterparam wh={point.wh}n", f"alterparam wl={point.wl}n", "reset",
            f"tran {step_for(point.slew)}n {point.stop}n 0 {step_for(point.slew)}n",
            f"wrdata {wave_file} {' '.join(WAVES)}", "destroy all"]


def search_lines(key, slew, low, high, setup, check):
    """Geometric bisection: the pass bound ends in hi, logged with the ends' results."""
    lines = ["setplot const", f"let lo = {low}", f"let hi = {high}"]

    def trial(value):
        return ["setplot const", f"let mid = {value}", *setup, "reset", *check]

    lines += trial("hi") + [f"echo DLCHAR {key} {slew} top $&ok", "destroy all"]
    lines += trial("lo") + [f"echo DLCHAR {key} {slew} bottom $&ok", "destroy all"]
    lines += [f"repeat {SEARCH_STEPS}"]
    lines += ["  " + line for line in trial("sqrt(lo*hi)")]
    lines += ["  if ok", "    setplot const", "    let hi = mid", "  else",
              "    setplot const", "    let lo = mid", "  end", "  destroy all", "end",
              "setplot const", f"echo DLCHAR {key} {slew} bound $&hi"]
    return lines


def width_search(key, slew, vdd):
    """Shortest CLK high (or low) pulse after which the outputs still toggle."""
    ramp = slew * RAMP_PER_SLEW
    long = SETTLE_NS + ramp
    setup = [f"alterparam slew={slew}n", f"alterparam load={LOADS_PF[0]}p", f"alterparam t1={START_NS}n"]
    if key == "mpw_high":
        setup += ["alterparam wh=$&mid", f"alterparam wl={long + 1.0}n"]
        sample = f"{START_NS}e-9+mid+{ramp + SETTLE_NS}e-9"
        want_high = True
    else:
        setup += [f"alterparam wh={long}n", "alterparam wl=$&mid"]
        sample = f"{START_NS + long}e-9+mid+{ramp + SETTLE_NS}e-9"
        want_high = False
    stop = f"{START_NS}e-9+mid+{2 * long + ramp + SETTLE_NS + 1.0}e-9"
    check = [f"let tsample = {sample}", f"let tstop = {stop}",
             f"tran {step_for(slew)}n $&tstop 0 {step_for(slew)}n",
             "meas tran vq find v(q) at=$&tsample", "meas tran vqn find v(q_n) at=$&tsample",
             f"let ok = (vq {'gt' if want_high else 'lt'} {vdd / 2}) and (vqn {'lt' if want_high else 'gt'} {vdd / 2})"]
    return search_lines(key, slew, f"{max(0.005, 0.05 * ramp)}e-9", "1e-9", setup, check)


def period_search(slew, vdd):
    """Shortest CLK period at which Q alternates over edges 6 to 10."""
    ramp = slew * RAMP_PER_SLEW
    setup = [f"alterparam slew={slew}n", f"alterparam load={LOADS_PF[0]}p",
             f"alterparam t1={START_NS}n", "alterparam period=$&mid"]
    check = [f"let tstop = {START_NS}e-9+12*mid", f"tran {step_for(slew)}n $&tstop 0 {step_for(slew)}n"]
    terms = []
    for edge in range(6, 11):
        check += [f"let t{edge} = {START_NS}e-9+{edge}*mid-0.05*mid",
                  f"meas tran q{edge} find v(q) at=$&t{edge}"]
        terms.append(f"(q{edge} {'gt' if edge % 2 else 'lt'} {vdd / 2})")
    check.append(f"let ok = {' and '.join(terms)}")
    return search_lines("min_period", slew, f"{max(0.08, 2.2 * ramp)}e-9", "2e-9", setup, check)


def leakage_lines(plan, vdd):
    """One operating point a state, with the supply's power and the outputs' levels."""
    lines = []
    for k in range(len(plan.leakage_states)):
        lines += [f"source bench_{plan.name}_leakage_{k}.cir", "op",
                  f"let power = -vvdd#branch*{vdd}",
                  f"echo DLCHAR {plan.name} leakage {k} $&power"]
        for pin in plan.outputs:
            lines += [f"let level = v({pin.lower()})", f"echo DLCHAR {plan.name} level_{pin} {k} $&level"]
        lines.append("destroy all")
    return lines


def control_script(cells, corner):
    lines = [f"* dl char {corner.name}", ".control", "set num_threads=1",
             "set wr_singlescale", "set wr_vecnames"]
    for plan in cells:
        name = plan.name
        lines += [f"source bench_{name}_edges.cir"]
        for i, slew in enumerate(SLEWS_NS):
            for j, load in enumerate(LOADS_PF):
                lines += run_lines(table_point(slew, load), f"{name}_table_{i}_{j}.txt")
        for slew in SLEWS_NS:
            lines += width_search("mpw_high", slew, corner.vdd)
            lines += width_search("mpw_low", slew, corner.vdd)
        lines += [f"source bench_{name}_period.cir"]
        for slew in SLEWS_NS[:PERIOD_SLEWS]:
            lines += period_search(slew, corner.vdd)
        lines += leakage_lines(plan, corner.vdd)
        lines.append(f"echo DLCHAR {name} done")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def copy_spiceinit(run_dir):
    init = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not init.is_file():
        raise CharError(f"no ngspice set-up at {init}")
    shutil.copy(init, run_dir / ".spiceinit")


def ngspice_env():
    return dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")


def write_run(cells, corner, run_dir, extracted):
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    copy_spiceinit(run_dir)
    for plan in cells:
        netlist = (extracted / f"{plan.name}.spice").resolve()
        (run_dir / f"bench_{plan.name}_edges.cir").write_text(bench(plan, netlist, corner, EDGES))
        (run_dir / f"bench_{plan.name}_period.cir").write_text(bench(plan, netlist, corner, PULSES))
        for k, (when, nodes) in enumerate(plan.leakage_states.items()):
            level = 0 if when.split("&")[0].startswith("!") else corner.vdd
            (run_dir / f"bench_{plan.name}_leakage_{k}.cir").write_text(
                bench(plan, netlist, corner, f"bclk clks 0 v={level}", start=".nodeset " + node_values(plan, nodes, corner.vdd)))
    (run_dir / "run.sp").write_text(control_script(cells, corner))


def start_run(run_dir):
    log = open(run_dir / "ngspice.log", "w")
    try:
        return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run_dir, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=ngspice_env())
    except FileNotFoundError:
        raise CharError("ngspice is not on PATH")


ERROR_LINE = re.compile(r"^(error|.*\berror\b:|.*\bfailed!?$)", re.IGNORECASE)


def read_log(path):
    """Collect DLCHAR lines; any ngspice error or failed measurement fails the run."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise CharError(f"no ngspice log at {path}")
    results, errors = {}, []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("DLCHAR "):
            fields = stripped.split()
            results[tuple(fields[1:-1])] = fields[-1]
        elif ERROR_LINE.match(stripped):
            errors.append(stripped)
    if errors:
        raise CharError(f"{path}: ngspice reported: {errors[0]}")
    return results


def number(results, key):
    if key not in results:
        raise CharError(f"ngspice gave no {' '.join(key)}")
    try:
        value = float(results[key])
    except ValueError:
        raise CharError(f"ngspice gave {' '.join(key)} = {results[key]!r}, not a number")
    if not math.isfinite(value):
        raise CharError(f"ngspice gave {' '.join(key)} = {value}")
    return value


def search_bound(results, key, slew):
    if number(results, (key, f"{slew}", "top")) < 0.5:
        raise CharError(f"{key} at slew {slew} ns: fails even at the top of its search")
    return number(results, (key, f"{slew}", "bound")) * 1e9


def table_figures(waves, point, vdd, leakage_w):
    t = waves["time"]
    clk, q, qn = waves["v(clk)"], waves["v(q)"], waves["v(q_n)"]
    rise1, fall, rise2 = (edge * 1e-9 for edge in point.edges())
    end = point.stop * 1e-9
    supply = -waves["i(vvdd)"] * vdd
    load = point.load * 1e-12

    def edge_energy(start, stop, charged):
        leak = leakage_w * (stop - start)
        return (measure.integral(t, supply, start, stop) - leak - charged * load * vdd ** 2) * 1e12

    figures = {
        ("Q", "cell_rise"): measure.delay(t, clk, q, vdd, "rise", "rise", rise1, fall),
        ("Q_N", "cell_fall"): measure.delay(t, clk, qn, vdd, "rise", "fall", rise1, fall),
        ("Q", "cell_fall"): measure.delay(t, clk, q, vdd, "rise", "fall", rise2, end),
        ("Q_N", "cell_rise"): measure.delay(t, clk, qn, vdd, "rise", "rise", rise2, end),
        ("Q", "rise_transition"): measure.transition(t, q, vdd, "rise", rise1, fall),
        ("Q_N", "fall_transition"): measure.transition(t, qn, vdd, "fall", rise1, fall),
        ("Q", "fall_transition"): measure.transition(t, q, vdd, "fall", rise2, end),
        ("Q_N", "rise_transition"): measure.transition(t, qn, vdd, "rise", rise2, end),
    }
    figures = {key: value * 1e9 for key, value in figures.items()}

    # Each output's tables carry the whole energy of the clock edge, as the kit's do
    rise_energy = edge_energy(rise1, fall, 1)
    second_energy = edge_energy(rise2, end - 0.05e-9, 1)
    figures[("Q", "rise_energy")] = figures[("Q_N", "fall_energy")] = rise_energy
    figures[("Q", "fall_energy")] = figures[("Q_N", "rise_energy")] = second_energy
    figures[("CLK", "fall_energy")] = edge_energy(fall, rise2, 0)

    clk_current = waves["i(vclk)"]
    figures[("CLK", "rise_capacitance")] = measure.integral(t, clk_current, rise1, fall) / vdd * 1e12
    figures[("CLK", "fall_capacitance")] = -measure.integral(t, clk_current, fall, rise2) / vdd * 1e12
    return figures


def leakage_figures(plan, results, vdd):
    """Each state's supply power in pW, after checking that its operating point holds the state."""
    states = []
    for k, when in enumerate(plan.leakage_states):
        levels = dict((term.lstrip("!"), not term.startswith("!")) for term in when.split("&"))
        for pin in plan.outputs:
            level = number(results, (plan.name, f"level_{pin}", str(k)))
            if pin in levels and (level > 0.9 * vdd) != levels[pin] or 0.1 * vdd < level < 0.9 * vdd:
                raise CharError(f"{plan.name} leakage in {when}: the operating point has {pin} at {level:.3f} V")
        power = number(results, (plan.name, "leakage", str(k))) * 1e12
        if power <= 0:
            raise CharError(f"{plan.name} leakage in {when}: the supply gives {power:.3g} pW")
        states.append({"when": when, "value": power})
    if not states:
        raise CharError(f"{plan.name} has no leakage states")
    return states


def cell_data(plan, run_dir, results, corner):
    vdd = corner.vdd
    leakage = leakage_figures(plan, results, vdd)
    leakage_w = sum(state["value"] for state in leakage) / len(leakage) * 1e-12

    tables = {}
    for i, slew in enumerate(SLEWS_NS):
        for j, load in enumerate(LOADS_PF):
            path = run_dir / f"{plan.name}_table_{i}_{j}.txt"
            try:
                figures = table_figures(measure.read_wrdata(path, WAVES), table_point(slew, load),
                                        vdd, leakage_w)
            except measure.MeasureError as error:
                raise CharError(f"{plan.name} at slew {slew} ns, load {load} pF: {error}")
            for key, value in figures.items():
                tables.setdefault(key, [[None] * len(LOADS_PF) for _ in SLEWS_NS])[i][j] = value

    def mean(table):
        values = [v for row in table for v in row]
        return sum(values) / len(values)

    periods = [search_bound(results, "min_period", slew) for slew in SLEWS_NS[:PERIOD_SLEWS]]
    clock = {
        "clock": True,
        "rise_capacitance_pf": mean(tables[("CLK", "rise_capacitance")]),
        "fall_capacitance_pf": mean(tables[("CLK", "fall_capacitance")]),
        "min_pulse_width_high_ns": [search_bound(results, "mpw_high", s) for s in SLEWS_NS],
        "min_pulse_width_low_ns": [search_bound(results, "mpw_low", s) for s in SLEWS_NS],
        "min_period_ns": measure.slowest(periods),
        "internal_energy_pj": {"rise": [0.0] * len(SLEWS_NS),
                               "fall": [row[0] for row in tables[("CLK", "fall_energy")]]},
    }
    outputs = {}
    for pin, function in plan.functions.items():
        outputs[pin] = {
            "function": function, "max_capacitance_pf": LOADS_PF[-1],
            "arcs": [{"related_pin": "CLK", "timing_type": "rising_edge",
                      **{f"{kind}_ns": tables[(pin, kind)] for kind in
                         ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}}],
            "internal_energy_pj": {"related_pin": "CLK", "rise": tables[(pin, "rise_energy")],
                                   "fall": tables[(pin, "fall_energy")]},
        }
    return {"name": plan.name, "area": round(plan.width * 7.56, 4),
            "ff": {"next_state": plan.next_state, "clocked_on": "CLK"},
            "inputs": {"CLK": clock}, "outputs": outputs, "leakage_pw": leakage,
            "min_period_by_slew_ns": dict(zip(map(str, SLEWS_NS), periods))}


def characterise(corner_names, build="build", extracted=None, run_extract=True):
    from . import liberty, verilog

    corners = [corner_for(name) for name in corner_names]
    if not corners:
        raise CharError("name at least one corner")
    build = Path(build)
    extracted = Path(extracted or build / "extracted")
    if run_extract:
        extract()
    cells = [plan_for(name) for name in CELLS]
    for plan in cells:
        if not (extracted / f"{plan.name}.spice").is_file():
            raise CharError(f"no extracted netlist {extracted / (plan.name + '.spice')}")

    runs = {}
    for corner in corners:
        (build / "lib" / f"{corner.library}.lib").unlink(missing_ok=True)
        run_dir = build / "char" / corner.name
        write_run(cells, corner, run_dir, extracted)
        print(f"dl char: ngspice at {corner.name} in {run_dir}", flush=True)
        runs[corner.name] = (corner, run_dir, start_run(run_dir))

    failures, written = [], {}
    for name, (corner, run_dir, process) in runs.items():
        code = process.wait()
        try:
            if code != 0:
                raise CharError(f"ngspice exited with {code}, see {run_dir / 'ngspice.log'}")
            results = read_log(run_dir / "ngspice.log")
            data = {"library": corner.library,
                    "corner": {"name": corner.name, "process": corner.process,
                               "vdd": corner.vdd, "temp": corner.temp},
                    "slews_ns": SLEWS_NS, "loads_pf": LOADS_PF,
                    "cells": [cell_data(plan, run_dir, results, corner) for plan in cells]}
            path = build / "lib" / f"{corner.library}.lib"
            path.parent.mkdir(parents=True, exist_ok=True)
            liberty.write(path, data)
            written[name] = data
            print(f"dl char: wrote {path}", flush=True)
        except (CharError, ValueError) as error:
            failures.append(f"{name}: {error}")

    if "typ" in written:
        for cell in written["typ"]["cells"]:
            path = build / "verilog" / f"{cell['name']}.v"
            path.parent.mkdir(parents=True, exist_ok=True)
            verilog.write(path, cell, written["typ"])
            print(f"dl char: wrote {path}", flush=True)
    if failures:
        raise CharError("; ".join(failures))
    return written
