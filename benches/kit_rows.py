"""Kit rows stand-in"""

# signoff refuses the kit_* rows, because tog_kit holds only kit cells. This
# reads the figures that tog_kit printed in the last signoff run and holds them
# to those rows of the locked specification.

import re
import sys
import tomllib
from pathlib import Path

LIMITS = Path("signoff/dual-latch.limits.toml")
RUNS = Path("build/signoff/dual-latch/spec/tog_kit")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def printed(folder):
    """Figures printed as name = number in a bench run's deck and post logs."""
    figures = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if not path.is_file():
            raise ValueError(f"no {path}")
        for line in path.read_text().splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def kit_rows(limits):
    specification = tomllib.loads(limits.read_text())
    corners = [corner["name"] for corner in specification["corner"]]
    rows = [row for row in specification["spec"] if row["figure"].startswith("tog_kit.")]
    return rows, corners


def judge(rows, corners, runs):
    lines, ok = [], True
    for row in rows:
        name = row["figure"].split(".", 1)[1]
        for corner in row.get("corners", corners):
            try:
                value = printed(runs / corner)[name]
            except KeyError:
                lines.append(f"fail  {row['name']} at {corner}: tog_kit printed no {name}")
                ok = False
                continue
            except ValueError as error:
                lines.append(f"fail  {row['name']} at {corner}: {error}")
                ok = False
                continue
            good = row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))
            ok &= good
            bounds = f"{row.get('min', '')} to {row.get('max', '')}".strip()
            lines.append(f"{'pass' if good else 'fail'}  {row['name']} at {corner}: {value:.4g} {row.get('unit', '')} ({bounds})")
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
