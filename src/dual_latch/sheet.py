"""Cell datasheet"""

from pathlib import Path

from . import char, liberty, results
from .generate import plan_for

FUNCTIONS = {
    "DIV2S_X1": "Q toggles on each rising edge of CLK, so Q and Q_N run at half the clock "
                "rate. The cell has no reset and powers up in either state. The Verilog "
                "model and Liberty take state 0.",
}
KIT_CELL = "sg13g2_dfrbp_1 as a toggle"
NO_RESULTS = "no signoff results in {run}: run `make` or `signoff run signoff/dual-latch.toml` first"


class SheetError(Exception):
    pass


def liberty_figures(path, cell):
    try:
        return liberty.read_figures(path, cell)
    except liberty.ReadError as error:
        raise SheetError(str(error))


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def cell_rows(cell, spec_rows):
    """The cell's specification rows; rows of the kit flop in the cell's bench go to the kit table."""
    prefixes = (f"{cell}.", f"tog_{cell.lower()}.", f"period_{cell.lower()}.")
    return [row for row in spec_rows if row["figure"].startswith(prefixes)
            and not row["figure"].split(".", 1)[1].startswith("kit_")]


def measured_rows(rows, verdicts, measured):
    """One line for each value of each row, with signoff's verdict on the row."""
    lines = []
    for row in rows:
        verdict, text = verdicts.get(row["name"], ("not measured", ""))
        found = [(where, value, unit) for (name, where), (value, unit) in measured.items()
                 if name == row["name"]]
        if not found:
            lines.append([row["name"], "", "", text, verdict])
        for where, value, unit in found:
            lines.append([row["name"], where, f"{value:.4g} {unit}".strip(), text, verdict])
    return lines


def figure(measured, row, corner):
    if (row, corner) not in measured:
        return "not measured"
    value, unit = measured[(row, corner)]
    return f"{value:.4g} {unit}".strip()


def kit_rows(cell, measured):
    """The cell's rate and energy beside the kit flop's, from the same run's values."""
    rows = []
    for corner in ("tt", "ss"):
        for name, prefix in ((cell, cell.lower()), (KIT_CELL, "kit")):
            rows.append([name, corner, figure(measured, f"{prefix}_fmax_{corner}", corner),
                         figure(measured, f"{prefix}_energy_{corner}", corner)])
    return rows


def run_results(run):
    """signoff's verdicts and values of the last full run."""
    run = Path(run)
    try:
        data = results.report(run / "report.json")
    except FileNotFoundError:
        raise SheetError(NO_RESULTS.format(run=run))
    except OSError as error:
        raise SheetError(f"unreadable report {run / 'report.json'}: {error.strerror}")
    except ValueError as error:
        raise SheetError(str(error))
    try:
        verdicts = results.spec_verdicts(data, run / "report.json")
        measured = results.values(run / "spec" / "values.csv")
    except ValueError as error:
        raise SheetError(str(error))
    return verdicts, measured


def sheet(cell, lib_dir="lib", run=results.RUN, specification=(results.LIMITS, results.CONFIG)):
    plan = plan_for(cell)
    lines = [f"# {cell}", "", FUNCTIONS.get(cell, ""), ""]

    lines += ["## Ports", ""]
    ports = [[pin, direction.lower()] for pin, direction in plan.directions.items()]
    ports += [["VDD", "power"], ["VSS", "ground"]]
    lines += table(["Port", "Direction"], ports) + [""]

    lines += ["## Liberty", ""]
    figures = {}
    for name in ("typ", "slow"):
        corner = char.CORNERS[name]
        figures[name] = liberty_figures(Path(lib_dir) / f"{corner.library}.lib", cell)
    typ, slow = figures["typ"], figures["slow"]
    rows = [
        ["Area", f"{typ['area']:.2f} um2", f"{slow['area']:.2f} um2"],
        ["CLK capacitance, rise and fall", f"{typ['clk_rise_capacitance_ff']:.2f}, {typ['clk_fall_capacitance_ff']:.2f} fF",
         f"{slow['clk_rise_capacitance_ff']:.2f}, {slow['clk_fall_capacitance_ff']:.2f} fF"],
        ["CLK to Q, rise and fall (CLK 0.02 ns, load 1 fF)", f"{typ['q_rise_ns']:.3f}, {typ['q_fall_ns']:.3f} ns",
         f"{slow['q_rise_ns']:.3f}, {slow['q_fall_ns']:.3f} ns"],
        ["Minimum period", f"{typ['min_period_ns']:.3f} ns", f"{slow['min_period_ns']:.3f} ns"],
        ["Minimum pulse width high and low (CLK 0.02 ns)", f"{typ['min_pulse_high_ns']:.3f}, {typ['min_pulse_low_ns']:.3f} ns",
         f"{slow['min_pulse_high_ns']:.3f}, {slow['min_pulse_low_ns']:.3f} ns"],
        ["Leakage, mean of states", f"{typ['leakage_pw']:.1f} pW", f"{slow['leakage_pw']:.1f} pW"],
    ]
    lines += table(["Figure", "typ (tt, 1.2 V, 25 C)", "slow (ss, 1.08 V, 125 C)"], rows) + [""]

    lines += ["## Measured in the last signoff run", ""]
    verdicts, measured = run_results(run)
    try:
        spec_rows = results.spec_rows(specification)
    except (OSError, ValueError) as error:
        raise SheetError(f"unreadable specification: {error}")
    lines += table(["Row", "Where", "Value", "signoff's finding", "Status"],
                   measured_rows(cell_rows(cell, spec_rows), verdicts, measured))
    lines += ["", "The kit's own divider in the same run, under the same drive and load:", ""]
    lines += table(["Cell", "Corner", "fmax", "Energy per output cycle"], kit_rows(cell, measured))
    return "\n".join(lines) + "\n"
