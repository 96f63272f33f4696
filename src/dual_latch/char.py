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
RESET_WAVES = ["v(reset_b)", "v(q)", "v(q_n)", "i(vrst)"]

# Recovery and removal: a 3 x 3 table over the RESET_B and CLK transitions, each
# found by a linear bisection, since either may be negative
CONSTRAINT_SLEWS_NS = [0.02, 0.16, 0.64]
CONSTRAINT_SPAN_NS = 0.8
CONSTRAINT_STEPS = 9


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


def clear_pin(plan):
    """The active-low clear input of a plan, or None."""
    if not plan.clear:
        return None
    pin = plan.clear[1:]
    if not plan.clear.startswith("!") or plan.directions.get(pin) != "INPUT":
        raise CharError(f"{plan.name}: clear {plan.clear!r} is not an active-low input")
    return pin


def state_levels(plan, when):
    """Each term of a Liberty when as pin: True or False; every input must be named."""
    levels = {}
    for term in when.split("&"):
        pin = term.lstrip("!")
        if pin not in plan.directions or pin in levels:
            raise CharError(f"{plan.name}: state {when} names {pin} wrongly")
        levels[pin] = not term.startswith("!")
    missing = [pin for pin, direction in plan.directions.items() if direction == "INPUT" and pin not in levels]
    if missing:
        raise CharError(f"{plan.name}: state {when} leaves {', '.join(missing)} unset")
    return levels


def state_nodes(plan, **levels):
    """The nodes of the leakage state with these pin levels."""
    for when, nodes in plan.leakage_states.items():
        if state_levels(plan, when) == levels:
            return nodes
    raise CharError(f"{plan.name} has no state {levels}")


def reset_lines(plan, source):
    """The clear input's source and its current meter, for cells with a clear."""
    pin = clear_pin(plan)
    if pin is None:
        return []
    return [source, f"vrst rsts {pin.lower()} 0"]


def bench(plan, netlist, corner, source, header=None, start=None, reset=None, loads=None):
    """A testbench of one cell; header replaces the models, temperature and vdd when given.

    A cell with a clear input has it held inactive, or driven by reset. Each output
    carries the parameter load, or its own load in pF from loads, where None leaves
    it open.
    """
    ports = " ".join(port.lower() for port in plan.ports)
    if header is None:
        lines = [f"* {plan.name} at {corner.name}", *model_lines(corner), f".include {netlist}",
                 f".param vdd={corner.vdd}", f".temp {corner.temp}"]
    else:
        lines = [f"* {plan.name} at {corner.name}", f".include {header}", f".include {netlist}"]
    lines += [f".param slew=0.02n load=0.001p t1={START_NS}n wh=2n wl=2n period=1n",
              ".param ramp={slew*%g}" % RAMP_PER_SLEW,
              "vvdd vdd 0 {vdd}", "vvss vss 0 0", source,
              "vclk clks clk 0", *reset_lines(plan, reset or "brst rsts 0 v={vdd}"),
              f"xdut {ports} {plan.name}"]
    for pin in plan.outputs:
        net = pin.lower()
        if loads is None:
            lines.append(f"cload_{net} {net} 0 {{load}}")
        elif loads[pin] is not None:
            lines.append(f"cload_{net} {net} 0 {loads[pin]}p")
    lines += [start or initial_conditions(plan, corner.vdd),
              ".option method=gear reltol=1e-4 abstol=1e-15", ".end"]
    return "\n".join(lines) + "\n"


# Clock of three edges: up at t1, down after wh, up again after wl, each a straight ramp
EDGES = ("bclk clks 0 v={vdd}*max(min(max(0,min(1,(time-t1)/ramp)),"
         "1-max(0,min(1,(time-t1-wh)/ramp))),max(0,min(1,(time-t1-wh-wl)/ramp)))")
PULSES = "vpulse clks 0 pulse(0 {vdd} {t1} {ramp} {ramp} {period/2-ramp} {period})"

# Clear input low from t1 for wl, each edge a straight ramp; a pulse shorter than
# its ramp is a triangle with the same 50% points
CLEAR_PULSE = ("brst rsts 0 v={vdd}*max(1-max(0,min(1,(time-t1)/ramp)),"
               "max(0,min(1,(time-t1-wl)/ramp)))")

# One CLK rise with its 50% point at tc, and the clear input's release at tr
RELEASE = "\n".join([
    ".param rslew=0.02n tc=1n tr=1n",
    ".param rramp={rslew*%g}" % RAMP_PER_SLEW,
    "bclk clks 0 v={vdd}*max(0,min(1,(time-tc)/ramp+0.5))"])
RELEASE_RESET = "brst rsts 0 v={vdd}*max(0,min(1,(time-tr)/rramp+0.5))"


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


def run_lines(point, wave_file, waves=WAVES):
    return [f"alterparam slew={point.slew}n", f"alterparam load={point.load}p",
            f"alterparam t1={point.start}n",
            f"alterparam wh={point.wh}n", f"alterparam wl={point.wl}n", "reset",
            f"tran {step_for(point.slew)}n {point.stop}n 0 {step_for(point.slew)}n",
            f"wrdata {wave_file} {' '.join(waves)}", "destroy all"]


def clear_point(slew, load):
    """A clear input low for as long as a table point's clock phase, then high again."""
    hold = SETTLE_NS + slew * RAMP_PER_SLEW + SETTLE_NS_PER_PF * load
    return Point(slew, load, hold, hold, START_NS + 2 * hold)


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
    if key.endswith("mpw_high"):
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


def period_search(key, slew, vdd):
    """Shortest CLK period at which Q alternates over edges 6 to 10, in the bench with each output's max_load."""
    setup = [f"alterparam slew={slew}n", f"alterparam t1={START_NS}n", "alterparam period=$&mid"]
    check = [f"let tstop = {START_NS}e-9+12*mid", f"tran {step_for(slew)}n $&tstop 0 {step_for(slew)}n"]
    terms = []
    for edge in range(6, 11):
        check += [f"let t{edge} = {START_NS}e-9+{edge}*mid-0.05*mid",
                  f"meas tran q{edge} find v(q) at=$&t{edge}"]
        terms.append(f"(q{edge} {'gt' if edge % 2 else 'lt'} {vdd / 2})")
    check.append(f"let ok = {' and '.join(terms)}")
    return search_lines(key, slew, f"{period_floor(slew)}e-9", "2e-9", setup, check)


def period_floor(slew):
    """The shortest period in ns that a clock of this transition is searched at."""
    return max(0.08, 2.2 * slew * RAMP_PER_SLEW)


def linear_search_lines(key, tag, low, high, setup, check):
    """Linear bisection in s between low and high: the pass bound ends in hi."""
    lines = ["setplot const", f"let lo = {low}", f"let hi = {high}"]

    def trial(value):
        return ["setplot const", f"let mid = {value}", *setup, "reset", *check]

    lines += trial("hi") + [f"echo DLCHAR {key} {tag} top $&ok", "destroy all"]
    lines += trial("lo") + [f"echo DLCHAR {key} {tag} bottom $&ok", "destroy all"]
    lines += [f"repeat {CONSTRAINT_STEPS}"]
    lines += ["  " + line for line in trial("(lo+hi)/2")]
    lines += ["  if ok", "    setplot const", "    let hi = mid", "  else",
              "    setplot const", "    let lo = mid", "  end", "  destroy all", "end",
              "setplot const", f"echo DLCHAR {key} {tag} bound $&hi"]
    return lines


def clear_width_search(slew, vdd):
    """Shortest clear pulse after which Q is low and Q_N high, from state 1."""
    ramp = slew * RAMP_PER_SLEW
    setup = [f"alterparam slew={slew}n", f"alterparam load={LOADS_PF[0]}p",
             f"alterparam t1={START_NS}n", "alterparam wl=$&mid"]
    check = [f"let tsample = {START_NS}e-9+mid+{ramp + SETTLE_NS}e-9",
             f"let tstop = {START_NS}e-9+mid+{ramp + SETTLE_NS + 0.2}e-9",
             f"tran {step_for(slew)}n $&tstop 0 {step_for(slew)}n",
             "meas tran vq find v(q) at=$&tsample", "meas tran vqn find v(q_n) at=$&tsample",
             f"let ok = (vq lt {vdd / 2}) and (vqn gt {vdd / 2})"]
    return setup, check, f"{max(0.005, 0.05 * ramp)}e-9", "1e-9"


def release_search(name, key, reset_slew, clock_slew, vdd):
    """Recovery (release before the CLK rise, Q toggles) or removal (release after it, Q stays low)."""
    clock_ramp, reset_ramp = clock_slew * RAMP_PER_SLEW, reset_slew * RAMP_PER_SLEW
    edge = START_NS + CONSTRAINT_SPAN_NS + reset_ramp + clock_ramp
    sample = edge + CONSTRAINT_SPAN_NS + reset_ramp + clock_ramp + SETTLE_NS
    release = f"{edge}e-9-mid" if key == "recovery" else f"{edge}e-9+mid"
    setup = [f"alterparam slew={clock_slew}n", f"alterparam rslew={reset_slew}n",
             f"alterparam load={LOADS_PF[0]}p", f"alterparam tc={edge}n",
             f"let release = {release}", "alterparam tr=$&release"]
    toggled = f"(vq gt {vdd / 2}) and (vqn lt {vdd / 2})"
    held = f"(vq lt {vdd / 2}) and (vqn gt {vdd / 2})"
    check = [f"tran {step_for(min(clock_slew, reset_slew))}n {sample + 0.2}n 0 {step_for(min(clock_slew, reset_slew))}n",
             f"meas tran vq find v(q) at={sample}n", f"meas tran vqn find v(q_n) at={sample}n",
             f"let ok = {toggled if key == 'recovery' else held}"]
    return linear_search_lines(f"{name} {key}", f"{reset_slew}_{clock_slew}", f"{-CONSTRAINT_SPAN_NS}e-9",
                               f"{CONSTRAINT_SPAN_NS}e-9", setup, check)


def reset_lines_script(plan, vdd):
    """Clear arcs and clear pulse widths from state 1 at each CLK level, then recovery and removal."""
    name = plan.name
    lines = []
    for level in (0, 1):
        lines.append(f"source bench_{name}_clear_{level}.cir")
        for i, slew in enumerate(SLEWS_NS):
            for j, load in enumerate(LOADS_PF):
                lines += run_lines(clear_point(slew, load), f"{name}_clear_{level}_{i}_{j}.txt", RESET_WAVES)
        for slew in SLEWS_NS:
            setup, check, low, high = clear_width_search(slew, vdd)
            lines += search_lines(f"{name} clear_width_{level}", slew, low, high, setup, check)
    lines.append(f"source bench_{name}_release.cir")
    for reset_slew in CONSTRAINT_SLEWS_NS:
        for clock_slew in CONSTRAINT_SLEWS_NS:
            for key in ("recovery", "removal"):
                lines += release_search(name, key, reset_slew, clock_slew, vdd)
    return lines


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
            lines += width_search(f"{name} mpw_high", slew, corner.vdd)
            lines += width_search(f"{name} mpw_low", slew, corner.vdd)
        lines += [f"source bench_{name}_period.cir"]
        for slew in SLEWS_NS[:PERIOD_SLEWS]:
            lines += period_search(f"{name} min_period", slew, corner.vdd)
        if plan.clear:
            lines += reset_lines_script(plan, corner.vdd)
        lines += leakage_lines(plan, corner.vdd)
        lines.append(f"echo DLCHAR {name} done")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def max_loads(plan):
    """Each output's largest load in pF, at which min_period is searched and which Liberty gives as max_capacitance."""
    missing = [pin for pin in plan.outputs if pin not in plan.max_load]
    if missing:
        raise CharError(f"{plan.name} names no max_load for {', '.join(missing)}")
    return {pin: plan.max_load[pin] for pin in plan.outputs}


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
        (run_dir / f"bench_{plan.name}_period.cir").write_text(
            bench(plan, netlist, corner, PULSES, loads=max_loads(plan)))
        for k, (when, nodes) in enumerate(plan.leakage_states.items()):
            levels = {pin: corner.vdd if high else 0 for pin, high in state_levels(plan, when).items()}
            reset = f"brst rsts 0 v={levels[clear_pin(plan)]}" if plan.clear else None
            (run_dir / f"bench_{plan.name}_leakage_{k}.cir").write_text(
                bench(plan, netlist, corner, f"bclk clks 0 v={levels['CLK']}",
                      start=".nodeset " + node_values(plan, nodes, corner.vdd), reset=reset))
        if plan.clear:
            write_reset_benches(plan, netlist, corner, run_dir)
    (run_dir / "run.sp").write_text(control_script(cells, corner))


def write_reset_benches(plan, netlist, corner, run_dir):
    """Clear benches from state 1 at each CLK level, and the release bench from the cleared state."""
    pin = clear_pin(plan)
    for level in (0, 1):
        nodes = state_nodes(plan, CLK=bool(level), **{pin: True, "Q": True, "Q_N": False})
        (run_dir / f"bench_{plan.name}_clear_{level}.cir").write_text(
            bench(plan, netlist, corner, f"bclk clks 0 v={corner.vdd if level else 0}",
                  start=".ic " + node_values(plan, nodes, corner.vdd), reset=CLEAR_PULSE))
    nodes = state_nodes(plan, CLK=False, **{pin: False, "Q": False, "Q_N": True})
    (run_dir / f"bench_{plan.name}_release.cir").write_text(
        bench(plan, netlist, corner, RELEASE, start=".ic " + node_values(plan, nodes, corner.vdd),
              reset=RELEASE_RESET))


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
    """The passing end of a geometric search in ns; key is the cell and the search's name."""
    prefix = tuple(key.split())
    if number(results, (*prefix, f"{slew}", "top")) < 0.5:
        raise CharError(f"{key} at slew {slew} ns: fails even at the top of its search")
    return number(results, (*prefix, f"{slew}", "bound")) * 1e9


def constraint_bound(results, key, tag):
    """The passing end of a linear search in ns, which must fail at its bottom."""
    prefix = tuple(key.split())
    if number(results, (*prefix, tag, "top")) < 0.5:
        raise CharError(f"{key} at {tag}: fails even at the top of its search")
    if number(results, (*prefix, tag, "bottom")) >= 0.5:
        raise CharError(f"{key} at {tag}: passes even at the bottom of its search")
    return number(results, (*prefix, tag, "bound")) * 1e9


def clear_figures(waves, point, vdd):
    """Delays and transitions of a clear from state 1, and the clear input's charge on both edges."""
    t = waves["time"]
    reset, q, qn = waves["v(reset_b)"], waves["v(q)"], waves["v(q_n)"]
    fall, rise = point.start * 1e-9, (point.start + point.wl) * 1e-9
    end = point.stop * 1e-9 - 0.05e-9
    figures = {
        "cell_fall": measure.delay(t, reset, q, vdd, "fall", "fall", fall, rise),
        "fall_transition": measure.transition(t, q, vdd, "fall", fall, rise),
        "cell_rise": measure.delay(t, reset, qn, vdd, "fall", "rise", fall, rise),
        "rise_transition": measure.transition(t, qn, vdd, "rise", fall, rise),
    }
    figures = {key: value * 1e9 for key, value in figures.items()}
    current = waves["i(vrst)"]
    figures["fall_capacitance"] = -measure.integral(t, current, fall, rise) / vdd * 1e12
    figures["rise_capacitance"] = measure.integral(t, current, rise, end) / vdd * 1e12
    return figures


def worst_of(first, second):
    """Entry by entry, the larger of two equal-shaped tables."""
    if len(first) != len(second) or any(len(a) != len(b) for a, b in zip(first, second)):
        raise CharError("tables of different shapes")
    return [[max(a, b) for a, b in zip(row_a, row_b)] for row_a, row_b in zip(first, second)]


def reset_data(plan, run_dir, results, vdd):
    """The clear arcs of both outputs and the clear input's pin, each the worse of CLK low and high."""
    name = plan.name
    pin = clear_pin(plan)
    by_level = []
    for level in (0, 1):
        tables = {}
        for i, slew in enumerate(SLEWS_NS):
            for j, load in enumerate(LOADS_PF):
                path = run_dir / f"{name}_clear_{level}_{i}_{j}.txt"
                try:
                    figures = clear_figures(measure.read_wrdata(path, RESET_WAVES), clear_point(slew, load), vdd)
                except measure.MeasureError as error:
                    raise CharError(f"{name} clear with CLK at {level}, slew {slew} ns, load {load} pF: {error}")
                for key, value in figures.items():
                    tables.setdefault(key, [[None] * len(LOADS_PF) for _ in SLEWS_NS])[i][j] = value
        by_level.append(tables)
    tables = {key: worst_of(by_level[0][key], by_level[1][key]) for key in by_level[0]}

    def mean(key):
        values = [v for level in by_level for row in level[key] for v in row]
        return sum(values) / len(values)

    widths = [max(search_bound(results, f"{name} clear_width_0", s),
                  search_bound(results, f"{name} clear_width_1", s)) for s in SLEWS_NS]
    constraints = {}
    for key in ("recovery", "removal"):
        constraints[f"{key}_ns"] = [[constraint_bound(results, f"{name} {key}", f"{reset}_{clock}")
                                     for clock in CONSTRAINT_SLEWS_NS] for reset in CONSTRAINT_SLEWS_NS]
    clear = {"rise_capacitance_pf": mean("rise_capacitance"), "fall_capacitance_pf": mean("fall_capacitance"),
             "min_pulse_width_low_ns": widths, "related_pin": "CLK", **constraints}
    arcs = {}
    for output, function in plan.functions.items():
        if function == "IQ":
            arcs[output] = {"related_pin": pin, "timing_type": "clear", "timing_sense": "positive_unate",
                            "cell_fall_ns": tables["cell_fall"], "fall_transition_ns": tables["fall_transition"]}
        else:
            arcs[output] = {"related_pin": pin, "timing_type": "preset", "timing_sense": "negative_unate",
                            "cell_rise_ns": tables["cell_rise"], "rise_transition_ns": tables["rise_transition"]}
    return pin, clear, arcs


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


def min_period(plan, results, periods):
    """The slowest period over the searched slews, leaving out a search that passes at its floor.

    Such a search ends at 2.2 times the ramp, a bound of the ramp and not of the
    cell, as DIV2T_X1 shows at a transition of 0.08 ns.
    """
    kept = [period for slew, period in zip(SLEWS_NS, periods)
            if number(results, (plan.name, "min_period", f"{slew}", "bottom")) < 0.5]
    if not kept:
        raise CharError(f"{plan.name} min_period passes at the floor of every search")
    return measure.slowest(kept)


def quiescent_power(plan, leakage):
    """The leakage in pW that the edge energies leave out: the mean of the states, or the state plan.quiescent names.

    A dynamic cell held in DC may settle where it draws current that the clocked
    cell never does, so such a cell names the state that stands for it clocked.
    """
    if not plan.quiescent:
        return sum(state["value"] for state in leakage) / len(leakage)
    for state in leakage:
        if state["when"] == plan.quiescent:
            return state["value"]
    raise CharError(f"{plan.name}: its quiescent state {plan.quiescent} is not among its leakage states")


def cell_data(plan, run_dir, results, corner):
    vdd = corner.vdd
    leakage = leakage_figures(plan, results, vdd)
    leakage_w = quiescent_power(plan, leakage) * 1e-12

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

    periods = [search_bound(results, f"{plan.name} min_period", slew) for slew in SLEWS_NS[:PERIOD_SLEWS]]
    clock = {
        "clock": True,
        "rise_capacitance_pf": mean(tables[("CLK", "rise_capacitance")]),
        "fall_capacitance_pf": mean(tables[("CLK", "fall_capacitance")]),
        "min_pulse_width_high_ns": [search_bound(results, f"{plan.name} mpw_high", s) for s in SLEWS_NS],
        "min_pulse_width_low_ns": [search_bound(results, f"{plan.name} mpw_low", s) for s in SLEWS_NS],
        "min_period_ns": min_period(plan, results, periods),
        "internal_energy_pj": {"rise": [0.0] * len(SLEWS_NS),
                               "fall": [row[0] for row in tables[("CLK", "fall_energy")]]},
    }
    outputs = {}
    for pin, function in plan.functions.items():
        outputs[pin] = {
            "function": function, "max_capacitance_pf": max_loads(plan)[pin],
            "arcs": [{"related_pin": "CLK", "timing_type": "rising_edge",
                      **{f"{kind}_ns": tables[(pin, kind)] for kind in
                         ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}}],
            "internal_energy_pj": {"related_pin": "CLK", "rise": tables[(pin, "rise_energy")],
                                   "fall": tables[(pin, "fall_energy")]},
        }
    data = {"name": plan.name, "area": round(plan.width * 7.56, 4),
            "ff": {"next_state": plan.next_state, "clocked_on": "CLK"},
            "inputs": {"CLK": clock}, "outputs": outputs, "leakage_pw": leakage,
            "min_period_by_slew_ns": dict(zip(map(str, SLEWS_NS), periods))}

    # Add the clear input and its arcs
    if plan.clear:
        pin, clear, arcs = reset_data(plan, run_dir, results, vdd)
        data["ff"]["clear"] = plan.clear
        data["inputs"][pin] = clear
        for output, arc in arcs.items():
            outputs[output]["arcs"].append(arc)
    return data


def characterised_cells():
    """The built cells whose plans name their output functions; the others are not characterised yet."""
    return [plan for plan in map(plan_for, CELLS) if plan.functions]


def characterise(corner_names, build="build", extracted=None, run_extract=True):
    from . import liberty, verilog

    corners = [corner_for(name) for name in corner_names]
    if not corners:
        raise CharError("name at least one corner")
    build = Path(build)
    extracted = Path(extracted or build / "extracted")
    if run_extract:
        extract()
    cells = characterised_cells()
    for name in sorted(set(CELLS) - {plan.name for plan in cells}):
        print(f"dl char: {name} is not characterised yet, and has no Liberty or Verilog", flush=True)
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
                    **({"constraint_slews_ns": CONSTRAINT_SLEWS_NS} if any(plan.clear for plan in cells) else {}),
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
