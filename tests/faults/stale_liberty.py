"""Stale Liberty fault"""

# Deliberate test bug: raise the first cell_rise figure of the committed typical
# Liberty by 20%, as a view left over from an older characterisation would be.
# The rebuilt check must fail.

import re
import sys
from pathlib import Path

path = Path("lib/dual_latch_typ_1p20V_25C.lib")
text = path.read_text()
match = re.search(r"cell_rise \(\w+\) \{.*?values \( \\\s*\"([0-9.eE+-]+)", text, re.S)
if match is None:
    sys.exit(f"{path}: no cell_rise table")
stale = f"{float(match.group(1)) * 1.2:.6g}"
path.write_text(text[:match.start(1)] + stale + text[match.end(1):])
print(f"stale_liberty: first cell_rise {match.group(1)} -> {stale} ns in {path}")
