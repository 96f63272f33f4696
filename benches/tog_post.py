"""Toggle bench post script"""

# The setup drive prints its figures unprefixed, as the spec rows read them;
# any other setup prints them with its name in front. A setup that does not
# divide where it is measured drops only its own figures, so the kit flop's rows
# survive a failing cell. A missing or garbled file voids the whole run.

import bisect
import math
import os
import re
import sys
from pathlib import Path

CYCLES = 16
TOLERANCE = 0.01
FACTORS = {"0.95": "0p95", "1.05": "1p05"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PostError(Exception):
    pass


def read_waveform(path, needed=("time",)):
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise PostError(f"{path}: {error.strerror}") from None
    if not lines:
        raise PostError(f"{path} is empty")
    names = lines[0]
    if names[0] != "time" or len(set(names)) != len(names):
        raise PostError(f"{path} does not start with a line of column names beginning with time")
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise PostError(f"{path}, line {number}: {len(words)} values under {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise PostError(f"{path}, line {number}: not a number") from None
        if not all(map(math.isfinite, values)):
            raise PostError(f"{path}, line {number}: not a finite number")
        for name, value in zip(names, values):
            columns[name].append(value)
    if absent := [name for name in needed if name not in columns]:
        raise PostError(f"{path} has no column {', '.join(absent)}")
    time = columns["time"]
    if len(time) < 3:
        raise PostError(f"{path} holds {len(time)} time points")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise PostError(f"{path}: time does not rise from line to line")
    return columns


def rising_edges(time, value, level):
    edges = []
    for i in range(1, len(time)):
        if value[i - 1] < level <= value[i]:
            share = (level - value[i - 1]) / (value[i] - value[i - 1])
            edges.append(time[i - 1] + share * (time[i] - time[i - 1]))
    return edges


def clock_period(time, clock, level, cycles=CYCLES):
    edges = rising_edges(time, clock, level)
    if len(edges) < 2 * cycles + 1:
        raise PostError(f"{len(edges)} rising clock edges, fewer than the {2 * cycles + 1} needed")
    return (edges[-1] - edges[-2 * cycles - 1]) / (2 * cycles)


def divides_by_two(time, clock, output, level, cycles=CYCLES, tolerance=TOLERANCE):
    """Whether each of the output's last periods lasts two clock periods, and how many output edges that takes."""
    period = clock_period(time, clock, level, cycles)
    start = time[-1] - (2 * cycles + 2) * period
    edges = [edge for edge in rising_edges(time, output, level) if edge >= start]
    if len(edges) < cycles + 1:
        return False, len(edges)
    recent = edges[-cycles - 1:]
    even = all(abs((later - earlier) / (2 * period) - 1) <= tolerance for earlier, later in zip(recent, recent[1:]))
    return even, len(edges)


def interpolate(time, value, moment):
    i = max(1, bisect.bisect_left(time, moment))
    share = (moment - time[i - 1]) / (time[i] - time[i - 1])
    return value[i - 1] + share * (value[i] - value[i - 1])


def integral(time, value, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise PostError(f"window {start:.6g} s to {stop:.6g} s is not within the saved {time[0]:.6g} s to {time[-1]:.6g} s")
    inside = [(moment, level) for moment, level in zip(time, value) if start < moment < stop]
    points = [(start, interpolate(time, value, start)), *inside, (stop, interpolate(time, value, stop))]
    return sum((later[0] - earlier[0]) * (earlier[1] + later[1]) / 2 for earlier, later in zip(points, points[1:]))


def energy_per_cycle(columns):
    """Energy per output cycle in J, between two rising output edges after the first quarter of the run."""
    time, supply = columns["time"], columns["supply"]
    signs = {"dut": 1, "driver": 1, "reference": -1}
    drawn = [name for name in signs if name in columns]
    if not drawn:
        raise PostError("no supply current is saved (dut, driver or reference)")
    power = [-supply[i] * sum(signs[name] * columns[name][i] for name in drawn) for i in range(len(time))]
    settled = time[0] + (time[-1] - time[0]) / 4
    edges = [edge for edge in rising_edges(time, columns["output"], supply[0] / 2) if edge >= settled]
    if len(edges) < 5:
        raise PostError(f"{len(edges)} rising output edges after the first quarter of the run, fewer than 5")
    energy = integral(time, power, edges[0], edges[-1]) / (len(edges) - 1)
    if energy <= 0:
        raise PostError(f"the saved currents give {energy:.3g} J per output cycle")
    return energy, len(edges) - 1


DECK_LINE = re.compile(rf"^tog: (\w+) (fmax_ghz|energy_fj) ({NUMBER})\s*$")
BOTTOM_LINE = re.compile(rf"^tog: (\w+) does not divide at its bracket bottom ({NUMBER}) GHz\s*$")
HOLD_LINE = re.compile(rf"^tog: (\w+) hold clk_(low|high) q_(low|high) top ([01]) holds_s ({NUMBER})\s*$")
LOST_LINE = re.compile(rf"^tog: (\w+) hold clk_(low|high) q_(low|high) loses the shortest stop ({NUMBER}) s\s*$")
STOPS = [(clock, output) for clock in ("low", "high") for output in ("low", "high")]


def deck_results(folder):
    """What the deck reports of each setup: fmax_ghz or bottom_ghz, and energy_fj."""
    try:
        text = (folder / "run.log").read_text(errors="replace")
    except OSError as error:
        raise PostError(f"{folder / 'run.log'}: {error.strerror}") from None
    results = {}
    for line in text.splitlines():
        if match := DECK_LINE.match(line):
            results.setdefault(match[1], {})[match[2]] = float(match[3])
        elif match := BOTTOM_LINE.match(line):
            results.setdefault(match[1], {})["bottom_ghz"] = float(match[2])
        elif match := HOLD_LINE.match(line) or LOST_LINE.match(line):
            stops = results.setdefault(match[1], {}).setdefault("stops", {})
            stop = (match[2], match[3])
            if stop in stops:
                raise PostError(f"run.log reports the stop with CLK {stop[0]} and Q {stop[1]} twice for {match[1]}")
            if match.re is HOLD_LINE:
                stops[stop] = {"held": True, "top": match[4] == "1", "seconds": float(match[5])}
            else:
                stops[stop] = {"held": False, "seconds": float(match[4])}
    return results


def note(text):
    print(f"tog_post: {text}", file=sys.stderr)


def rate_figures(folder, setup, result):
    """fmax and the edge counts at 0.95 and 1.05 times it; no fmax where 0.95 does not divide."""
    if "fmax_ghz" in result and "bottom_ghz" in result:
        raise PostError(f"run.log reports both an fmax and a failing bracket bottom for {setup}")
    if "bottom_ghz" in result:
        note(f"{setup} does not divide at the bottom of its bracket, {result['bottom_ghz']:.4g} GHz, so it has no fmax")
        return {}
    if "fmax_ghz" not in result:
        raise PostError(f"run.log reports neither an fmax nor a failing bracket bottom for {setup}")

    # Count output edges at 0.95 and 1.05 times fmax
    fmax = result["fmax_ghz"]
    counts = {}
    for factor, word in FACTORS.items():
        path = folder / f"tog_{setup}_at_{factor}.txt"
        columns = read_waveform(path, ("time", "clock", "output", "supply"))
        level = columns["supply"][0] / 2
        frequency = 1e-9 / clock_period(columns["time"], columns["clock"], level)
        if abs(frequency / (float(factor) * fmax) - 1) > 0.01:
            raise PostError(f"{path.name}: the clock runs at {frequency:.4g} GHz, not {factor} times {fmax:.4g} GHz")
        divides, edges = divides_by_two(columns["time"], columns["clock"], columns["output"], level)
        note(f"{setup} at {frequency:.4g} GHz has {edges} output edges in its last "
             f"{2 * CYCLES + 2} clock cycles and {'divides' if divides else 'does not divide'} by 2")
        counts[f"divides_at_{word}"] = int(divides)
    if not counts["divides_at_0p95"]:
        note(f"{setup} does not divide by 2 at 0.95 times its bisected fmax of {fmax:.4g} GHz, so it has no fmax")
        return counts
    return {"fmax_ghz": fmax, **counts}


def energy_figures(folder, setup, result):
    """The deck's energy and its difference from a second integration; none where the run does not divide."""
    if "energy_fj" not in result:
        raise PostError(f"run.log reports no energy_fj for {setup}")
    columns = read_waveform(folder / f"tog_{setup}_energy.txt", ("time", "clock", "output", "supply"))
    if not divides_by_two(columns["time"], columns["clock"], columns["output"], columns["supply"][0] / 2)[0]:
        note(f"{setup} does not divide by 2 in the 1 GHz energy run, so it has no energy figure")
        return {}

    # Integrate the saved supply currents again
    energy, cycles = energy_per_cycle(columns)
    deck = result["energy_fj"]
    note(f"{setup} draws {energy * 1e15:.4g} fJ per output cycle over {cycles} cycles, the deck {deck:.4g} fJ")
    return {"energy_fj": deck, "energy_check_pct": (deck - energy * 1e15) / (energy * 1e15) * 100}


def fmin_figures(setup, result):
    """1 / (2 t_hold) in MHz, t_hold the shortest of the four stops' longest held stops; none where a stop loses its state at once."""
    stops = result.get("stops", {})
    if missing := [stop for stop in STOPS if stop not in stops]:
        names = ", ".join(f"CLK {clock} and Q {output}" for clock, output in missing)
        raise PostError(f"run.log reports no clock stop with {names} for {setup}")
    for (clock, output), stop in stops.items():
        if stop["held"]:
            bound = "at least " if stop["top"] else ""
            note(f"{setup} holds its state for {bound}{stop['seconds'] * 1e6:.4g} us with CLK {clock} and Q {output}")
        else:
            note(f"{setup} loses its state with CLK {clock} and Q {output} even in a stop of {stop['seconds'] * 1e9:.3g} ns")
    if not all(stop["held"] for stop in stops.values()):
        note(f"{setup} has no fmin")
        return {}
    if any(stop["seconds"] <= 0 for stop in stops.values()):
        raise PostError(f"run.log reports a stop time that is not positive for {setup}")
    clock, output = min(STOPS, key=lambda stop: stops[stop]["seconds"])
    shortest = stops[(clock, output)]
    if shortest["top"]:
        note(f"{setup} holds every stop to the top of the search, so fmin is at most the figure given")
    note(f"{setup} holds least with CLK {clock} and Q {output}, {shortest['seconds'] * 1e6:.4g} us")
    return {"fmin_mhz": 1 / (2 * shortest["seconds"]) * 1e-6}


def figures(folder, setup, results, fmin=False):
    prefix = "" if setup == "drive" else f"{setup}_"
    result = results.get(setup, {})
    found = rate_figures(folder, setup, result) | energy_figures(folder, setup, result)
    if fmin:
        found |= fmin_figures(setup, result)
    return {prefix + name: value for name, value in found.items()}


def main(argv):
    fmin = "--fmin" in argv
    setups = [word for word in argv if word != "--fmin"]
    if not setups:
        sys.exit("tog_post: name the setups, such as drive kit kit_anchor, and --fmin for the clock stops")
    if unknown := [word for word in setups if word.startswith("-")]:
        sys.exit(f"tog_post: unknown option {unknown[0]}")
    if "SIGNOFF_DIR" not in os.environ:
        sys.exit("tog_post: SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    found = {}
    try:
        results = deck_results(folder)
        for setup in setups:
            found |= figures(folder, setup, results, fmin)
    except PostError as error:
        sys.exit(f"tog_post: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
