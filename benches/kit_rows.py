"""Kit rows stand-in"""

# signoff refuses the kit_* rows, because tog_kit holds only kit cells. This
# reads the figures that tog_kit printed in the last signoff run and holds them
# to those rows of the locked specification.

import sys
from pathlib import Path

from dual_latch.results import LIMITS, RUN, bounds, holds, printed, specification

RUNS = RUN / "spec" / "tog_kit"


def kit_rows(limits):
    rows, corners = specification(limits)
    return [row for row in rows if row["figure"].startswith("tog_kit.")], corners


def judge(rows, corners, runs):
    lines, ok = [], True
    for row in rows:
        name = row["figure"].split(".", 1)[1]
        for corner in row.get("corners", corners):
            try:
                value = printed(Path(runs) / corner)[name]
            except KeyError:
                lines.append(f"fail  {row['name']} at {corner}: tog_kit printed no {name}")
                ok = False
                continue
            except ValueError as error:
                lines.append(f"fail  {row['name']} at {corner}: {error}")
                ok = False
                continue
            good = holds(row, value)
            ok &= good
            lines.append(f"{'pass' if good else 'fail'}  {row['name']} at {corner}: "
                         f"{value:.4g} {row.get('unit', '')} ({bounds(row)})")
    return lines, ok


def main(limits=LIMITS, runs=RUNS):
    rows, corners = kit_rows(Path(limits))
    if not rows:
        print("kit_rows: no tog_kit rows in the specification")
        return 1
    lines, ok = judge(rows, corners, Path(runs))
    for line in lines:
        print("kit_rows: " + line)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
