"""Short chain waveform for the hand count"""

# Resamples the input clock and the first stage's MOD_OUT of one chain_div23
# waveform at six points a clock period, from just before the third-last rising
# edge of MOD_OUT to just after the last, so that two of its cycles remain.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
from tog_post import clock_period, interpolate, read_waveform, rising_edges  # noqa: E402

POINTS_PER_PERIOD = 6


def main(source, target):
    print(f"hand case: reading {source}")
    columns = read_waveform(source, ("time", "clock", "output", "supply"))
    time = columns["time"]
    level = columns["supply"][0] / 2
    period = clock_period(time, columns["clock"], level, cycles=4)
    edges = rising_edges(time, columns["output"], level)
    start, stop = edges[-3] - period / 2, edges[-1] + period / 2
    count = round((stop - start) / period * POINTS_PER_PERIOD)
    lines = [f"{'time':<15} {'clock':<15} {'output':<15} {'supply':<15}"]
    for i in range(count + 1):
        moment = start + i * period / POINTS_PER_PERIOD
        values = [moment] + [interpolate(time, columns[name], moment) for name in ("clock", "output", "supply")]
        lines.append(" ".join(f"{value: .8e}" for value in values))
    Path(target).write_text("\n".join(lines) + "\n")
    print(f"hand case: wrote {count + 1} points to {target}")


if __name__ == "__main__":
    main(*sys.argv[1:])
