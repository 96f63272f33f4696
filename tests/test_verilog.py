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
    data["cells"][0]["outputs"]["Q"]["arcs"][0]["timing_type"] = "three_state_enable"
    with pytest.raises(ValueError, match="unknown timing_type three_state_enable") as error:
        verilog.module_text(data["cells"][0], data)
    print(error.value)


def test_clear_arc_without_a_clear_fails():
    data = case()
    data["cells"][0]["outputs"]["Q"]["arcs"][0]["timing_type"] = "clear"
    with pytest.raises(ValueError, match="CLK is not the ff clear") as error:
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


RESET_CASE = Path(__file__).parent / "cases" / "char_typ_reset.json"


def reset_case():
    return json.loads(RESET_CASE.read_text())


def test_asynchronous_clear_model():
    data = reset_case()
    text = verilog.module_text(data["cells"][0], data)
    print(text)
    assert "module DIV2SR_X1 (Q, Q_N, CLK, RESET_B);" in text
    assert "\treg state;\n" in text and "reg state = " not in text
    assert "always @(posedge CLK or negedge RESET_B)" in text
    assert "\t\tif (!RESET_B)\n\t\t\tstate <= 1'b0;\n\t\telse\n\t\t\tstate <= ~state;" in text

    # Q's clear and Q_N's preset at the middle point of their only tables
    assert "(negedge RESET_B => (Q : 1'b0)) = 0.3192;" in text
    assert "(negedge RESET_B => (Q_N : 1'b0)) = 0.5495;" in text
    assert "(posedge CLK => (Q : Q_N)) = (0.2606, 0.2953);" in text


def test_active_high_clear_model():
    data = reset_case()
    cell = data["cells"][0]
    cell["inputs"]["RESET"] = cell["inputs"].pop("RESET_B")
    cell["ff"]["clear"] = "RESET"
    for pin in ("Q", "Q_N"):
        cell["outputs"][pin]["arcs"][1]["related_pin"] = "RESET"
    text = verilog.module_text(cell, data)
    print(text)
    assert "always @(posedge CLK or posedge RESET)" in text and "\t\tif (RESET)\n" in text
    assert "(posedge RESET => (Q : 1'b0))" in text


@pytest.mark.parametrize("clear, fault", [("!Q", "ff clear !Q is no input pin"),
                                          ("!NOPIN", "ff clear !NOPIN is no input pin"),
                                          (["!RESET_B"], "is not modelled")])
def test_clear_that_is_no_input_fails(clear, fault):
    data = reset_case()
    data["cells"][0]["ff"]["clear"] = clear
    with pytest.raises(ValueError, match=fault) as error:
        verilog.module_text(data["cells"][0], data)
    print(error.value)


def test_input_neither_clock_nor_clear_fails():
    data = reset_case()
    data["cells"][0]["inputs"]["D"] = data["cells"][0]["inputs"]["RESET_B"]
    with pytest.raises(ValueError, match="input D is not modelled") as error:
        verilog.module_text(data["cells"][0], data)
    print(error.value)


def test_clear_arc_from_the_clock_fails():
    data = reset_case()
    data["cells"][0]["outputs"]["Q"]["arcs"][1]["related_pin"] = "CLK"
    with pytest.raises(ValueError, match="CLK is not the ff clear") as error:
        verilog.module_text(data["cells"][0], data)
    print(error.value)


def test_clear_arc_without_its_table_fails():
    data = reset_case()
    del data["cells"][0]["outputs"]["Q_N"]["arcs"][1]["cell_rise_ns"]
    with pytest.raises(ValueError, match="missing cell_rise_ns") as error:
        verilog.module_text(data["cells"][0], data)
    print(error.value)


BENCH = """`timescale 1ns/1ps
module bench;
	reg clk = 0, reset_b = 0;
	wire q, q_n;
	DIV2SR_X1 dut (.Q(q), .Q_N(q_n), .CLK(clk), .RESET_B(reset_b));
	always #5 clk = ~clk;
	initial begin
		#2 $display("reset %b %b", q, q_n);
		#20 $display("clocked in reset %b %b", q, q_n);
		reset_b = 1;
		#10 $display("one edge %b %b", q, q_n);
		#1 reset_b = 0;
		#1 $display("cleared between edges %b %b", q, q_n);
		$finish;
	end
endmodule
"""


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not on PATH")
def test_iverilog_runs_the_clear(tmp_path):
    data = reset_case()
    model = verilog.write(tmp_path / "DIV2SR_X1.v", data["cells"][0], data)
    (tmp_path / "bench.v").write_text(BENCH)
    built = subprocess.run(["iverilog", "-o", str(tmp_path / "bench"), str(tmp_path / "bench.v"), str(model)],
                           capture_output=True, text=True, timeout=60)
    assert built.returncode == 0, built.stderr
    run = subprocess.run(["vvp", str(tmp_path / "bench")], capture_output=True, text=True, timeout=60)
    print(run.stdout)
    assert run.returncode == 0
    assert run.stdout.splitlines()[:4] == ["reset 0 1", "clocked in reset 0 1", "one edge 1 0",
                                           "cleared between edges 0 1"]
