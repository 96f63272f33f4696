"""Sign-off items of named cells"""

import json
import subprocess
from pathlib import Path

from .devices import GenerationError
from .generate import require_built

CONFIG = "signoff/dual-latch.toml"

# Keep the check apart from the full run's folder, which signoff empties first
OUT = Path("build/signoff/check")


class CheckError(Exception):
    pass


def run_signoff(checks, config=CONFIG, out=OUT):
    command = ["signoff", "run", config, "--only", ",".join(checks), "--out", str(out)]
    print("dl check: " + " ".join(command), flush=True)
    try:
        result = subprocess.run(command, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise CheckError("signoff is not on PATH")
    if result.returncode != 0:
        raise CheckError(f"signoff exited with {result.returncode}")


def read_report(path):
    try:
        report = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CheckError(f"no report at {path}")
    except (OSError, ValueError) as error:
        raise CheckError(f"unreadable report {path}: {error}")
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise CheckError(f"report {path} has no checks")
    return report


def cell_items(report, cells, checks):
    """Return (lines, failed) for the named cells' items of the named checks."""
    lines, failed = [], False
    for check in checks:
        entry = report["checks"].get(check)
        if not isinstance(entry, dict) or not isinstance(entry.get("items"), list):
            lines.append(f"fail  {check}: not in the report")
            failed = True
            continue
        for cell in cells:
            items = [item for item in entry["items"] if isinstance(item, dict)
                     and (item.get("name") == cell or str(item.get("name", "")).startswith(cell + "/"))]
            if not items:
                lines.append(f"fail  {check} {cell}: no item")
                failed = True
            for item in items:
                status = item.get("status")
                if status != "pass":
                    failed = True
                lines.append(f"{status or 'fail':5} {check} {item.get('name')}: {item.get('text', '')}")
    return lines, failed


def check(cells, checks, report_path=None, out=OUT):
    for cell in cells:
        try:
            require_built(cell)
        except GenerationError as error:
            raise CheckError(str(error))
    if not checks:
        raise CheckError("name at least one check (--drc, --lvs)")
    if report_path is None:
        run_signoff(checks, out=out)
        report_path = Path(out) / "report.json"
    report = read_report(report_path)
    lines, failed = cell_items(report, cells, checks)
    for line in lines:
        print(line)
    return not failed
