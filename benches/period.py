"""Minimum period bench"""

# Run by signoff once per corner: the cell must divide at 1.05 times the
# min_period of its committed Liberty and must not at 0.8 times.

import os
import sys
from pathlib import Path

from dual_latch import char, crosscheck
from dual_latch.generate import plan_for

cell = sys.argv[1]
corner = char.CORNERS[char.SIGNOFF_CORNERS[os.environ["SIGNOFF_CORNER"]]]
liberty = Path("lib") / f"{corner.library}.lib"
print(f"period: {cell} at {corner.name} against {liberty}", file=sys.stderr)
try:
    figures = crosscheck.period_figures(plan_for(cell), os.environ["SIGNOFF_NETLIST"], corner, liberty,
                                        os.environ["SIGNOFF_DIR"], header=os.environ["SIGNOFF_HEADER"])
except (crosscheck.CrossError, char.CharError, OSError) as error:
    sys.exit(f"period: {error}")
for name, value in figures.items():
    print(f"{name} = {value}")
print(f"min_period_ns = {crosscheck.liberty_figures(liberty, cell)['min_period_ns']}")
