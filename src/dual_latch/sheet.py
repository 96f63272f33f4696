"""Cell datasheet"""

from pathlib import Path

from . import char, liberty, results
from .generate import plan_for

FUNCTIONS = {
    "DIV2S_X1": "Q toggles on each rising edge of CLK, so Q and Q_N run at half the clock "
                "rate. The cell has no reset and powers up in either state. The Verilog "
                "model and Liberty take state 0.",
    "DIV2SR_X1": "Q toggles on each rising edge of CLK while RESET_B is high, so Q and Q_N run at "
                 "half the clock rate. RESET_B low clears the cell to state 0 (Q low, Q_N high) "
                 "whatever CLK does, and the state holds while CLK runs.",
    "DIV2T_X1": "Q toggles on each rising edge of CLK, so Q and Q_N run at half the clock "
                "rate. The cell is dynamic and keeps its state only while CLK runs above its "
                "lowest rate. It has no reset and powers up in either state. The Verilog "
                "model and Liberty take state 0.",
    "DIV23_X1": "Q divides CLK by 2, and by 3 once in each cycle of MOD_IN while P is high, "
                "swallowing one clock cycle with Q low. MOD_OUT is high for one clock cycle in "
                "each cycle of MOD_IN and goes to the previous stage's MOD_IN. The cell is "
                "dynamic and keeps its state only while CLK runs above its lowest rate.",
}
KIT_CELL = "sg13g2_dfrbp_1 as a toggle"
NO_RESULTS = "no signoff results in {run}: run `make` or `signoff run signoff/dual-latch.toml` first"
NOT_RUN = "not run"
NO_SCHEMATIC = "No schematic results in {folder}: run `make schematic` to make them."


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


def bench_of(cell):
    return f"tog_{cell.lower()}"


def schematic_figure(schematic, name, where):
    if schematic is None:
        return NOT_RUN
    return figure(schematic, name, where)


def measured_rows(rows, verdicts, measured, schematic, bench):
    """One line for each value of each row, with signoff's verdict on the row and the schematic's value."""
    lines = []
    for row in rows:
        verdict, text = verdicts.get(row["name"], ("not measured", ""))
        from_bench = row["figure"].startswith(f"{bench}.")

        # Collect the places measured in either run
        places = [where for (name, where) in measured if name == row["name"]]
        if from_bench and schematic:
            places += [where for (name, where) in schematic if name == row["name"] and where not in places]

        for where in places or [""]:
            value = figure(measured, row["name"], where) if (row["name"], where) in measured else ""
            on_schematic = schematic_figure(schematic, row["name"], where) if from_bench else ""
            lines.append([row["name"], where, value, on_schematic, text, verdict])
    return lines


def figure(measured, row, corner):
    if (row, corner) not in measured:
        return "not measured"
    value, unit = measured[(row, corner)]
    return f"{value:.4g} {unit}".strip()


def kit_rows(cell, measured, schematic):
    """The cell's rate and energy beside the kit flop's, from the same run's values and the schematic's."""
    rows = []
    for corner in ("tt", "ss"):
        for name, prefix in ((cell, cell.lower()), (KIT_CELL, "kit")):
            rate, energy = f"{prefix}_fmax_{corner}", f"{prefix}_energy_{corner}"
            rows.append([name, corner,
                         figure(measured, rate, corner), schematic_figure(schematic, rate, corner),
                         figure(measured, energy, corner), schematic_figure(schematic, energy, corner)])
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


def schematic_results(folder):
    """Values of the schematic run, or None where it has not run."""
    folder = Path(folder)
    if not folder.exists():
        return None

    # A folder without values holds a schematic run that is still going or was stopped
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise SheetError(f"no {path}: run `make schematic` and let it finish")
    try:
        return results.values(path, netlist="schematic")
    except OSError as error:
        raise SheetError(f"unreadable {path}: {error.strerror}")
    except ValueError as error:
        raise SheetError(str(error))


def sheet(cell, lib_dir="lib", run=results.RUN, specification=(results.LIMITS, results.CONFIG),
          schematic_run=results.SCHEMATIC):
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
    schematic = schematic_results(schematic_run)
    try:
        spec_rows = results.spec_rows(specification)
    except (OSError, ValueError) as error:
        raise SheetError(f"unreadable specification: {error}")
    bench = bench_of(cell)
    lines += ["Values come from the last full signoff run on the layout. The schematic columns give "
              f"the rows of {bench} simulated on the schematics instead (`signoff sim --schematic`, "
              f"results in {schematic_run}). The status is signoff's verdict on the layout's value.", ""]
    not_run = [] if schematic is not None else ["", NO_SCHEMATIC.format(folder=schematic_run)]
    lines += table(["Row", "Where", "Value", "Schematic", "signoff's finding", "Status"],
                   measured_rows(cell_rows(cell, spec_rows), verdicts, measured, schematic, bench))
    lines += not_run
    lines += ["", "The kit's own divider in the same run, under the same drive and load:", ""]
    lines += table(["Cell", "Corner", "fmax", "fmax, schematic", "Energy per output cycle", "Energy, schematic"],
                   kit_rows(cell, measured, schematic))
    lines += not_run
    return "\n".join(lines) + "\n"
