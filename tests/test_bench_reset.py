"""Toggle bench of DIV2SR_X1"""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "tog_div2sr_x1.sp"
REFERENCE = ROOT / "benches" / "tog_div2s_x1.sp"
SCHEMATIC = ROOT / "cells" / "DIV2SR_X1.spice"


def lines(path):
    return [line.strip() for line in path.read_text().splitlines()]


def instance(path, name):
    found = [line.split() for line in lines(path) if line.split()[:1] == [name]]
    if len(found) != 1:
        raise ValueError(f"{path.name} has {len(found)} instances {name}")
    return found[0]


def ports(words):
    subckt = [line.split() for line in lines(SCHEMATIC) if line.startswith(".subckt DIV2SR_X1")][0]
    assert words[-1] == "DIV2SR_X1"
    return dict(zip(subckt[2:], words[1:-1]))


@pytest.mark.parametrize("name, supply", [("xdut", "vdd_drive"), ("xload_drive", "vdd_load_drive")])
def test_both_stages_held_out_of_reset_by_their_own_supply(name, supply):
    pins = ports(instance(DECK, name))
    print(name, pins)
    assert pins["RESET_B"] == supply and pins["VDD"] == supply and pins["VSS"] == "0"


def test_drive_and_load_as_in_the_reference_bench():
    assert ports(instance(DECK, "xdut"))["CLK"] == "clk_drive"
    assert ports(instance(DECK, "xload_drive"))["CLK"] == "q_drive"
    for name in ("xdriver_drive", "xreference_drive", "cload_drive", "vclock_drive"):
        assert instance(DECK, name) == instance(REFERENCE, name), name


def test_one_setup_with_the_reference_counts():
    deck = DECK.read_text()
    assert "set setups = ( drive )" in deck
    for name in ("warm", "window", "edges", "steps", "span_drive"):
        pattern = rf"(?m)^let {name} = (\S+)$"
        assert re.findall(pattern, deck) == re.findall(pattern, REFERENCE.read_text()), name


def test_energy_run_as_in_the_reference_bench():
    deck = lines(DECK)
    reference = lines(REFERENCE)
    for line in deck:
        if line.startswith(("tran 15.625p", "meas tran charge_", "let energy_drive")):
            assert line in reference, line
    assert "wrdata tog_drive_energy.txt clock output supply dut driver reference" in deck


def test_missing_instance_is_refused():
    with pytest.raises(ValueError, match="0 instances xkit"):
        instance(DECK, "xkit")
