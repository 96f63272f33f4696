"""Second simulation of the figures signoff does not simulate"""

import subprocess
import sys
from pathlib import Path

import numpy as np

from . import char, liberty, measure

TOLERANCE = 0.10
PERIOD_FACTORS = {"divides_above": 1.05, "divides_below": 0.8}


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
    """Q rises once for every two CLK rises over the window, at a steady spacing."""
    clock = rising_edges(time, clk, vdd / 2, start, stop)
    output = rising_edges(time, q, vdd / 2, start, stop)
    if len(clock) < 8 or len(output) < 4:
        return False
    spacing = np.diff(output)
    period = np.mean(np.diff(clock))
    return abs(len(clock) - 2 * len(output)) <= 1 and np.all(np.abs(spacing - 2 * period) < 0.1 * period)


def within(measured, predicted, tolerance=TOLERANCE):
    return abs(measured - predicted) <= tolerance * abs(predicted)


def deck(plan, netlist, corner, period_ns, slew_ns, cycles, wave_file, header=None):
    text = char.bench(plan, netlist, corner, char.PULSES, header).replace(".end\n", "")
    step = char.step_for(slew_ns)
    stop = char.START_NS + cycles * period_ns
    return text + "\n".join([
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"alterparam slew={slew_ns}n", f"alterparam period={period_ns}n",
        f"alterparam load={char.LOADS_PF[0]}p",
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


def period_figures(plan, netlist, corner, liberty, run_dir, header=None):
    """Whether the cell divides at 1.05 and at 0.8 times its Liberty min_period."""
    run_dir = Path(run_dir)
    char.copy_spiceinit(run_dir)
    min_period = liberty_figures(liberty, plan.name)["min_period_ns"]
    figures = {}
    for name, factor in PERIOD_FACTORS.items():
        period = min_period * factor
        text = deck(plan, netlist, corner, period, char.SLEWS_NS[0], 24, f"{name}.txt", header)
        waves = simulate(run_dir, name, text)
        start = (char.START_NS + 8 * period) * 1e-9
        figures[name] = int(divides_by_two(waves["time"], waves["v(clk)"], waves["v(q)"],
                                           corner.vdd, start, waves["time"][-1]))
    return figures


def energy_check(corner, build="build"):
    """Supply energy of a 1 GHz clock against the Liberty's energies."""
    from .generate import plan_for

    build = Path(build)
    plan = plan_for("DIV2S_X1")
    netlist = (build / "extracted" / "DIV2S_X1.spice").resolve()
    figures = liberty_figures(build / "lib" / f"{corner.library}.lib")
    run_dir = build / "crosscheck" / corner.name
    run_dir.mkdir(parents=True, exist_ok=True)
    char.copy_spiceinit(run_dir)
    vdd = corner.vdd

    waves = simulate(run_dir, "energy", deck(plan, netlist, corner, 1.0, char.SLEWS_NS[0], 12, "energy.txt"))
    start, stop = (char.START_NS + 4) * 1e-9, (char.START_NS + 12) * 1e-9
    measured = -measure.integral(waves["time"], waves["i(vvdd)"], start, stop) * vdd * 1e15 / 4
    load = char.LOADS_PF[0] * 1e-12
    predicted = ((figures["q_rise_pj"] + figures["q_fall_pj"] + 2 * figures["clk_fall_pj"]) * 1e3
                 + 2 * load * vdd ** 2 * 1e15 + figures["leakage_pw"] * 2e-9 * 1e3)
    good = within(measured, predicted)
    return (f"{'pass' if good else 'fail'}  {corner.name} energy per output cycle at 1 GHz: "
            f"{measured:.2f} fJ simulated, {predicted:.2f} fJ from Liberty"), good


def main(argv=None):
    names = (argv if argv is not None else sys.argv[1:]) or list(char.CORNERS)
    ok = True
    for name in names:
        try:
            line, good = energy_check(char.corner_for(name))
        except (CrossError, char.CharError, measure.MeasureError, OSError, ValueError) as error:
            line, good = f"fail  {name}: {error}", False
        print("crosscheck: " + line, flush=True)
        ok &= good
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
