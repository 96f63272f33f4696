"""Results of the last signoff run"""

import csv
import json
import re
import tomllib
from pathlib import Path

RUN = Path("build/signoff/dual-latch")
SCHEMATIC = Path("build/signoff/schematic")
LIMITS = Path("signoff/dual-latch.limits.toml")
CONFIG = Path("signoff/dual-latch.toml")
STRETCH = re.compile(r"^stretch row (\S+), (met|missed|not measured): (.*)$")
COLUMNS = ("row", "where", "value", "unit", "netlist")


def spec_rows(paths=(LIMITS, CONFIG)):
    """The [[spec]] rows of the locked specification and of the configuration."""
    rows = []
    for path in paths:
        rows += tomllib.loads(Path(path).read_text()).get("spec", [])
    return rows


def corners(paths=(LIMITS, CONFIG)):
    """Names of the [[corner]] entries, in order of first mention."""
    names = []
    for path in paths:
        for corner in tomllib.loads(Path(path).read_text()).get("corner", []):
            if corner["name"] not in names:
                names.append(corner["name"])
    return names


def values(path=RUN / "spec" / "values.csv", netlist=None):
    """Rows of the spec table that signoff leaves, as (row, where) -> (value, unit).

    With netlist given, every record must come from that netlist.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no {path}: run signoff first")
    table = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not set(COLUMNS) <= set(reader.fieldnames or ()):
            raise ValueError(f"{path}: garbled header {reader.fieldnames}, expected {','.join(COLUMNS)}")
        for record in reader:
            if None in record or None in record.values():
                raise ValueError(f"{path}: garbled record {record}")
            if (record["row"], record["where"]) in table:
                raise ValueError(f"{path}: second record of {record['row']} at {record['where']}")
            try:
                table[(record["row"], record["where"])] = (float(record["value"]), record["unit"])
            except (KeyError, TypeError, ValueError):
                raise ValueError(f"{path}: garbled record {record}")
            if netlist and record["netlist"] != netlist:
                raise ValueError(f"{path}: record {record['row']} at {record['where']} is from the "
                                 f"{record['netlist']} netlist, not the {netlist}")
    return table


def report(path=RUN / "report.json"):
    """signoff's report.json; a missing file raises FileNotFoundError."""
    path = Path(path)
    text = path.read_text()
    try:
        data = json.loads(text)
    except ValueError as error:
        raise ValueError(f"garbled report {path}: {error}")
    if not isinstance(data, dict) or not isinstance(data.get("checks"), dict):
        raise ValueError(f"garbled report {path}: no checks")
    return data


def spec_verdicts(data, path=RUN / "report.json"):
    """Each spec row's verdict as signoff gives it, as name -> (verdict, text)."""
    spec = data["checks"].get("spec")
    if not isinstance(spec, dict):
        raise ValueError(f"report {path} has no spec check")
    items, notes = spec.get("items"), spec.get("notes", [])
    if not isinstance(items, list) or not isinstance(notes, list):
        raise ValueError(f"garbled report {path}: spec items or notes are not lists")

    # Read the rows that are items
    verdicts = {}
    for item in items:
        if not isinstance(item, dict) or not isinstance(item.get("name"), str) \
                or item.get("status") not in ("pass", "fail"):
            raise ValueError(f"garbled report {path}: spec item {item}")
        text = str(item.get("text", ""))
        if item["status"] == "pass":
            verdicts[item["name"]] = ("met", text)
        elif item.get("pending"):
            verdicts[item["name"]] = (f"pending ({item['pending']})", text)
        else:
            verdicts[item["name"]] = ("missed", text)

    # Read the stretch rows, which are notes
    for note in notes:
        if not isinstance(note, str):
            raise ValueError(f"garbled report {path}: spec note {note}")
        if not note.startswith("stretch row "):
            continue
        match = STRETCH.match(note)
        if not match:
            raise ValueError(f"garbled report {path}: spec note {note!r}")
        name, outcome, text = match.groups()
        verdicts[name] = (f"stretch {outcome}" if outcome != "not measured" else "stretch, not measured", text)
    return verdicts
