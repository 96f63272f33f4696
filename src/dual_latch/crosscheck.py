"""Second simulation of the figures signoff does not simulate"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import char, liberty, measure

TOLERANCE = 0.04

# The toggle benches load Q with the next stage's CLK and this much wire
NEXT_STAGE_WIRE_PF = 0.002

# Q must swing past these fractions of VDD in each cycle to count as dividing
SWING_LOW, SWING_HIGH = 0.1, 0.9

# Clock the 30 fF point at 250 MHz. At 1 GHz its slow Q edges make the cell skip clock
# edges, and at 500 MHz it still does at slow.
ENERGY_POINTS = ((0.001, 1.0), (0.03, 4.0))
SETTLE_CYCLES = 4
OUTPUT_CYCLES = 4


class CrossError(Exception):
    pass


def liberty_figures(path, cell="DIV2S_X1"):
    try:
        return liberty.read_figures(path, cell)
    except liberty.ReadError as error:
        raise CrossError(str(error))


def rising_edges(time, value, level, start, stop):
    above = value > level
    edges = np.nonzero(above[1:] & ~above[:-1])[0] + 1
    return [time[k] for k in edges if start <= time[k] <= stop]


def divides_by_two(time, clk, q, vdd, start, stop):
    """Q rises once for every two CLK rises over the window, at a steady spacing and with full swing."""
    clock = rising_edges(time, clk, vdd / 2, start, stop)
    output = rising_edges(time, q, vdd / 2, start, stop)
    if len(clock) < 8 or len(output) < 4:
        return False
    spacing = np.diff(output)
    period = np.mean(np.diff(clock))
    if abs(len(clock) - 2 * len(output)) > 1 or not np.all(np.abs(spacing - 2 * period) < 0.1 * period):
        return False

    # Check that Q reaches both logic levels in each of its cycles
    for begin, end in zip(output[:-1], output[1:]):
        cycle = q[(time >= begin) & (time <= end)]
        if cycle.min() > SWING_LOW * vdd or cycle.max() < SWING_HIGH * vdd:
            return False
    return True


def within(measured, predicted, tolerance=TOLERANCE):
    return abs(measured - predicted) <= tolerance * abs(predicted)


def deck(plan, netlist, corner, period_ns, slew_ns, cycles, wave_file, header=None,
         load_pf=char.LOADS_PF[0], loads=None, extra=()):
    """A clocked deck of one cell; loads and extra lines as char.bench and next_stage take them."""
    text = char.bench(plan, netlist, corner, char.PULSES, header, loads=loads).replace(".end\n", "")
    step = char.step_for(slew_ns)
    stop = char.START_NS + cycles * period_ns
    return text + "\n".join([
        *extra, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"alterparam slew={slew_ns}n", f"alterparam period={period_ns}n",
        f"alterparam load={load_pf}p",
        "reset", f"tran {step}n {stop}n 0 {step}n",
        f"wrdata {wave_file} v(clk) v(q) i(vvdd)", "quit", ".endc", ".end"]) + "\n"


def simulate(run_dir, name, text):
    (run_dir / f"{name}.cir").write_text(text)
    log = run_dir / f"{name}.log"
    with open(log, "w") as out:
        code = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=run_dir, stdout=out,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                              env=char.ngspice_env()).returncode
    if code != 0:
        raise CrossError(f"ngspice exited with {code}, see {log}")
    char.read_log(log)
    return measure.read_wrdata(run_dir / f"{name}.txt", ["v(clk)", "v(q)", "i(vvdd)"])


def next_stage(plan):
    """A second, identical cell clocked by Q with its outputs open, as in the toggle benches."""
    nets = {"CLK": "q", "VDD": "vdd", "VSS": "vss"}
    nets.update({pin: "vdd" for pin, direction in plan.directions.items() if direction == "INPUT" and pin != "CLK"})
    nets.update({pin: f"next_{pin.lower()}" for pin in plan.outputs})
    return [f"xnext {' '.join(nets[port] for port in plan.ports)} {plan.name}"]


def period_setups(plan, liberty_path):
    """Each period trial: its clock period as a share of min_period, its loads, extra lines and transitions.

    min_period is the worst over the transitions that char searches, so a trial
    that must divide is run at each of them, and the one that must not divides
    only if it divides at each. A trial that must divide leaves out a transition
    below the floor of its search, where the clock is mostly ramp."""
    figures = liberty_figures(liberty_path, plan.name)
    light = {pin: char.LOADS_PF[0] for pin in plan.outputs}
    heavy = figures["max_capacitance_pf"]
    both = char.SLEWS_NS[:char.PERIOD_SLEWS]
    return figures["min_period_ns"], {
        "divides_above": (1.05, light, [], both[:1]),
        "divides_below": (0.8, heavy, [], both),
        "divides_max_load": (1.05, heavy, [], both),
        "divides_next_stage": (1.05, {"Q": NEXT_STAGE_WIRE_PF, "Q_N": None}, next_stage(plan), both),
    }


def period_figures(plan, netlist, corner, liberty_path, run_dir, header=None):
    """Whether the cell divides in each period trial (1) or not (0)."""
    run_dir = Path(run_dir)
    char.copy_spiceinit(run_dir)
    min_period, setups = period_setups(plan, liberty_path)
    figures = {}
    for name, (factor, loads, extra, slews) in setups.items():
        period = min_period * factor
        results = []
        if factor > 1:
            slews = [slew for slew in slews if period >= char.period_floor(slew)]
        for index, slew in enumerate(slews):
            run = name if index == 0 else f"{name}_{index}"
            text = deck(plan, netlist, corner, period, slew, 24, f"{run}.txt", header, loads=loads, extra=extra)
            waves = simulate(run_dir, run, text)
            start = (char.START_NS + 8 * period) * 1e-9
            results.append(divides_by_two(waves["time"], waves["v(clk)"], waves["v(q)"],
                                          corner.vdd, start, waves["time"][-1]))
        if not results:
            raise CrossError(f"{name}: {period:.3f} ns is below the search floor at every transition")
        figures[name] = int(all(results))
    return figures


def energy_window(period_ns):
    """Start and stop in s of the averaged output cycles, after the settling clock cycles."""
    start = char.START_NS + SETTLE_CYCLES * period_ns
    return start * 1e-9, (start + 2 * OUTPUT_CYCLES * period_ns) * 1e-9


def simulated_energy(waves, vdd, period_ns):
    """VDD energy per output cycle over the averaged window, in fJ."""
    start, stop = energy_window(period_ns)
    return -measure.integral(waves["time"], waves["i(vvdd)"], start, stop) * vdd * 1e15 / OUTPUT_CYCLES


def predicted_energy(figures, load_pf, period_ns, vdd):
    """Liberty energy per output cycle, in fJ, at one of the table's loads."""
    columns = [j for j, load in enumerate(figures["loads_pf"]) if math.isclose(load, load_pf, rel_tol=1e-6)]
    if not columns:
        raise CrossError(f"the Liberty has no Q energy at {load_pf} pF")
    j = columns[0]

    # Add both Q edges, two CLK falls, one charge of each output load and the leakage
    internal = figures["q_rise_pj_by_load"][j] + figures["q_fall_pj_by_load"][j] + 2 * figures["clk_fall_pj"]
    load = 2 * load_pf * 1e-12 * vdd ** 2
    leakage = figures["leakage_pw"] * 1e-12 * 2 * period_ns * 1e-9
    return internal * 1e3 + (load + leakage) * 1e15


def rate(period_ns):
    frequency = 1 / period_ns
    return f"{frequency:g} GHz" if frequency >= 1 else f"{frequency * 1e3:g} MHz"


def energy_result(corner, load_pf, period_ns, waves, figures):
    """Report line and verdict of one energy point from its waveforms and Liberty figures."""
    where = f"{corner.name} energy per output cycle at {rate(period_ns)}, {load_pf * 1e3:g} fF loads"
    start, _ = energy_window(period_ns)
    time = waves["time"]
    if not divides_by_two(time, waves["v(clk)"], waves["v(q)"], corner.vdd, start, time[-1]):
        return f"fail  {where}: Q does not divide the clock by two", False

    measured = simulated_energy(waves, corner.vdd, period_ns)
    predicted = predicted_energy(figures, load_pf, period_ns, corner.vdd)
    good = within(measured, predicted)
    return (f"{'pass' if good else 'fail'}  {where}: {measured:.2f} fJ simulated, "
            f"{predicted:.2f} fJ from Liberty"), good


def energy_check(corner, load_pf, period_ns, build="build"):
    """Simulate one energy point of DIV2S_X1 and compare it with the Liberty."""
    from .generate import plan_for

    build = Path(build)
    plan = plan_for("DIV2S_X1")
    netlist = (build / "extracted" / "DIV2S_X1.spice").resolve()
    figures = liberty_figures(build / "lib" / f"{corner.library}.lib")
    run_dir = build / "crosscheck" / corner.name
    run_dir.mkdir(parents=True, exist_ok=True)
    char.copy_spiceinit(run_dir)

    # Run one clock cycle past the window, as wrdata rounds the last time point
    name = f"energy_{load_pf * 1e3:g}f"
    cycles = SETTLE_CYCLES + 2 * OUTPUT_CYCLES + 1
    text = deck(plan, netlist, corner, period_ns, char.SLEWS_NS[0], cycles, f"{name}.txt", load_pf=load_pf)
    return energy_result(corner, load_pf, period_ns, simulate(run_dir, name, text), figures)


def main(argv=None):
    names = (argv if argv is not None else sys.argv[1:]) or list(char.CORNERS)
    ok = True
    for name in names:
        for load_pf, period_ns in ENERGY_POINTS:
            try:
                line, good = energy_check(char.corner_for(name), load_pf, period_ns)
            except (CrossError, char.CharError, measure.MeasureError, OSError, ValueError) as error:
                line, good = f"fail  {name} at {load_pf * 1e3:g} fF: {error}", False
            print("crosscheck: " + line, flush=True)
            ok &= good
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
