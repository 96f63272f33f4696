"""Verilog model writer"""

import json
import shutil
import subprocess
from pathlib import Path

import pytest

from dual_latch import verilog

CASE = Path(__file__).parent / "cases" / "char_typ.json"


def case():
    return json.loads(CASE.read_text())


def test_specify_delay_is_middle_point():
    data = case()
    arc = data["cells"][0]["outputs"]["Q"]["arcs"][0]
    delay = verilog.specify_delay(arc["cell_rise_ns"])
    print("Q cell_rise at [2][2]:", delay)

    # Slew 0.16 ns, load 0.015 pF, picked by hand from the case
    assert delay == 0.1751


def test_ports_state_and_paths():
    data = case()
    text = verilog.module_text(data["cells"][0], data)
    print(text)
    assert "dual_latch.verilog" in text.splitlines()[0]
    assert "`timescale 1ns/1ps" in text
    assert "module DIV2S_X1 (Q, Q_N, CLK);" in text
    assert "reg state = 1'b0;" in text
    assert "state <= ~state;" in text
    assert "(posedge CLK => (Q : Q_N)) = (0.1751, 0.1564);" in text
    assert "(posedge CLK => (Q_N : Q)) = (0.1967, 0.1780);" in text


def test_unknown_timing_type_fails():
    data = case()
    data["cells"][0]["outputs"]["Q"]["arcs"][0]["timing_type"] = "clear"
    with pytest.raises(ValueError, match="unknown timing_type clear") as error:
        verilog.module_text(data["cells"][0], data)
    print(error.value)


def test_unknown_next_state_fails():
    data = case()
    data["cells"][0]["ff"]["next_state"] = "D"
    with pytest.raises(ValueError, match="next_state D") as error:
        verilog.module_text(data["cells"][0], data)
    print(error.value)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not on PATH")
def test_iverilog_compiles(tmp_path):
    data = case()
    path = verilog.write(tmp_path / "DIV2S_X1.v", data["cells"][0], data)
    result = subprocess.run(["iverilog", "-o", "/dev/null", str(path)],
                            capture_output=True, text=True, timeout=60)
    print("iverilog exit", result.returncode, result.stderr)
    assert result.returncode == 0
