"""Chain bench post script"""

# Each chain's ratio is read from edge counts, not from times: a chain divides
# where every one of its first MOD_OUT's last 8 cycles spans exactly as many
# rising edges of the input clock as its ratio. A chain whose MOD_OUT does not
# run counts as not dividing; a missing or garbled file voids the whole run.

import bisect
import os
import sys
from pathlib import Path

from tog_post import PostError, read_waveform, rising_edges

RATIOS = (16, 23, 31)
RATES = ("1ghz", "0p9fmax")
CYCLES = 8


def edge_counts(time, clock, output, level, cycles=CYCLES):
    """Rising clock edges from each of the output's last rising edges to the next; None where the output has too few."""
    outputs = rising_edges(time, output, level)
    if len(outputs) < cycles + 1:
        return None
    clocks = rising_edges(time, clock, level)
    recent = outputs[-cycles - 1:]
    return [bisect.bisect_left(clocks, later) - bisect.bisect_left(clocks, earlier)
            for earlier, later in zip(recent, recent[1:])]


def note(text):
    print(f"chain_post: {text}", file=sys.stderr)


def chain_divides(path, ratio, cycles=CYCLES):
    columns = read_waveform(path, ("time", "clock", "output", "supply"))
    counts = edge_counts(columns["time"], columns["clock"], columns["output"], columns["supply"][0] / 2, cycles)
    if counts is None:
        note(f"{path.name}: MOD_OUT has fewer than {cycles + 1} rising edges, so the chain does not divide")
        return False
    note(f"{path.name}: clock edges in MOD_OUT's last {cycles} cycles {' '.join(map(str, counts))}")
    return all(count == ratio for count in counts)


def main(argv):
    if argv:
        sys.exit(f"chain_post: takes no arguments, not {argv[0]}")
    if "SIGNOFF_DIR" not in os.environ:
        sys.exit("chain_post: SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    found = {}
    try:
        for ratio in RATIOS:
            each = {rate: int(chain_divides(folder / f"chain_{ratio}_at_{rate}.txt", ratio)) for rate in RATES}
            found |= {f"divides_{ratio}_at_{rate}": value for rate, value in each.items()}
            found[f"divides_{ratio}"] = min(each.values())
    except PostError as error:
        sys.exit(f"chain_post: {error}")
    for name, value in found.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv[1:])
