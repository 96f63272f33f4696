"""Schematic run of a bench"""

import sys
from pathlib import Path

from . import results


def expected(bench, spec_rows, corners):
    """Each (row, corner) that the bench's rows are measured at."""
    places = []
    for row in spec_rows:
        if row["figure"].startswith(f"{bench}."):
            places += [(row["name"], corner) for corner in row.get("corners", corners)]
    return places


def missing(folder, bench, specification=(results.LIMITS, results.CONFIG)):
    """The bench's (row, corner) places that the schematic run left without a value."""
    measured = results.values(Path(folder) / "spec" / "values.csv", netlist="schematic")
    places = expected(bench, results.spec_rows(specification), results.corners(specification))
    if not places:
        raise ValueError(f"no specification row has a figure of {bench}")
    return places, [place for place in places if place not in measured]


def main(argv=None):
    arguments = argv if argv is not None else sys.argv[1:]
    if len(arguments) < 2:
        print("schematic: usage: python -m dual_latch.schematic FOLDER BENCH...", file=sys.stderr)
        return 1
    folder, benches = arguments[0], arguments[1:]

    status = 0
    for bench in benches:
        try:
            places, gaps = missing(folder, bench)
        except (OSError, ValueError) as error:
            print(f"schematic: error: {error}", file=sys.stderr)
            return 1

        # Report each gap
        for row, corner in gaps:
            print(f"schematic: {row} has no value at {corner}", file=sys.stderr)
        print(f"schematic: {len(places) - len(gaps)} of {len(places)} values of {bench} in {folder}", flush=True)
        status = status or (1 if gaps else 0)
    return status


if __name__ == "__main__":
    sys.exit(main())
