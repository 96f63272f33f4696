"""Results of the last signoff run"""

import csv
import re
import tomllib
from pathlib import Path

RUN = Path("build/signoff/dual-latch")
LIMITS = Path("signoff/dual-latch.limits.toml")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def printed(folder):
    """Figures printed as name = number in a bench run's deck and post logs."""
    figures = {}
    for log in ("run.log", "post.log"):
        path = Path(folder) / log
        if not path.is_file():
            raise ValueError(f"no {path}")
        for line in path.read_text().splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def specification(limits=LIMITS):
    data = tomllib.loads(Path(limits).read_text())
    return data["spec"], [corner["name"] for corner in data["corner"]]


def values(path=RUN / "spec" / "values.csv"):
    """Rows of the spec table that signoff leaves, as (row, where) -> (value, unit)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no {path}: run signoff first")
    table = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                table[(record["row"], record["where"])] = (float(record["value"]), record["unit"])
            except (KeyError, TypeError, ValueError):
                raise ValueError(f"{path}: garbled record {record}")
    return table


def bounds(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def holds(row, value):
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))
