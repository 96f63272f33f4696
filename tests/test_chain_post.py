"""Chain bench post script"""

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "chain_post.py"
CASES = Path(__file__).parent / "cases"
VDD = 1.2

sys.path.insert(0, str(ROOT / "benches"))
module_spec = importlib.util.spec_from_file_location("chain_post", SCRIPT)
post = importlib.util.module_from_spec(module_spec)
module_spec.loader.exec_module(post)
sys.path.insert(0, str(Path(__file__).parent))
from test_tog_post import pulse, write_waveform  # noqa: E402


def chain(period, counts, steps=16):
    """A clock and a MOD_OUT that rises 0.4 clock periods after a clock edge, counts[k] clock edges after its last rise."""
    rises = [2 * period]
    for count in counts:
        rises.append(rises[-1] + count * period)
    cycles = round(rises[-1] / period) + 3
    time = [i * period / steps for i in range(cycles * steps + 1)]
    return {
        "time": time,
        "clock": [pulse(moment % period, period / 2) if moment % period < 0.75 * period else 0.0 for moment in time],
        "output": [max((pulse(moment - rise - 0.4 * period, period) for rise in rises), default=0.0) for moment in time],
        "supply": [VDD] * len(time),
    }


def counts(columns, cycles=post.CYCLES):
    return post.edge_counts(columns["time"], columns["clock"], columns["output"], VDD / 2, cycles)


# tests/cases/chain_div23_hand.py made the case from chain_23 at 1 GHz of
# ``signoff sim ... chain_div23 --schematic --corner tt`` at commit 9354484
HAND_CASE = CASES / "chain_div23_hand.txt"

# Labelled by reading each record of the case: six records a clock period, the
# clock rising between the third and the fourth record of each period, and
# MOD_OUT rising at records 4, 142 and 280, each after the clock edge of its own
# period. Each MOD_OUT cycle thus spans the clock edges of the 23 periods after
# its first.
HAND_COUNTS = [23, 23]


def test_hand_count_of_the_saved_chain():
    print(f"hand case: {HAND_CASE.name}, two MOD_OUT cycles of ratio 23 counted by hand")
    columns = post.read_waveform(HAND_CASE, ("time", "clock", "output", "supply"))
    assert len(columns["time"]) == 283
    assert counts(columns, cycles=2) == HAND_COUNTS
    assert post.chain_divides(HAND_CASE, 23, cycles=2)


@pytest.mark.parametrize("ratio", [22, 24])
def test_hand_case_fails_a_wrong_ratio(ratio):
    assert not post.chain_divides(HAND_CASE, ratio, cycles=2)


def test_hand_case_fails_when_garbled(tmp_path):
    lines = HAND_CASE.read_text().splitlines()
    lines[142] = lines[142].replace("e-0", "e-O", 1)
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(post.PostError, match="line 143: not a number"):
        post.chain_divides(path, 23, cycles=2)


@pytest.mark.parametrize("ratio", [16, 23, 31])
def test_counts_of_a_steady_chain(ratio):
    print(f"chain: steady ratio {ratio}")
    assert counts(chain(1e-9, [ratio] * 10)) == [ratio] * 8


def test_counts_only_the_last_eight_cycles():
    assert counts(chain(1e-9, [17, 16] + [23] * 8)) == [23] * 8
    assert counts(chain(1e-9, [23] * 8 + [24])) == [23] * 7 + [24]


def test_too_few_output_edges_give_none():
    assert counts(chain(1e-9, [16] * 7)) is None
    assert counts(chain(1e-9, [16] * 8)) == [16] * 8


def write_run(folder, wrong=None):
    """The six waveforms of a chain run, with one rate of one ratio counting one edge too many."""
    for ratio in post.RATIOS:
        for rate in post.RATES:
            extra = 1 if (ratio, rate) == wrong else 0
            write_waveform(folder / f"chain_{ratio}_at_{rate}.txt", chain(0.5e-9, [ratio] * 9 + [ratio + extra], steps=8))


def run_post(folder):
    environment = os.environ | {"SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, cwd=ROOT, capture_output=True, text=True,
                          timeout=120)


def results(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def test_script_prints_each_ratio(tmp_path):
    write_run(tmp_path)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    found = results(done.stdout)
    assert {found[f"divides_{ratio}"] for ratio in post.RATIOS} == {1}
    assert len(found) == 9


@pytest.mark.parametrize("rate", post.RATES)
def test_script_takes_the_lesser_rate(tmp_path, rate):
    write_run(tmp_path, wrong=(23, rate))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    found = results(done.stdout)
    print(done.stderr, end="")
    assert found["divides_23"] == 0 and found[f"divides_23_at_{rate}"] == 0
    assert found["divides_16"] == 1 and found["divides_31"] == 1


def test_script_gives_0_where_mod_out_stands_still(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "chain_31_at_1ghz.txt"
    columns = chain(0.5e-9, [31] * 10, steps=8)
    columns["output"] = [0.0] * len(columns["time"])
    write_waveform(path, columns)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert results(done.stdout)["divides_31"] == 0


@pytest.mark.parametrize("damage", ["missing", "empty", "garbled"])
def test_script_fails_on_a_damaged_file(tmp_path, damage):
    write_run(tmp_path)
    path = tmp_path / "chain_16_at_0p9fmax.txt"
    if damage == "missing":
        path.unlink()
    elif damage == "empty":
        path.write_text("")
    else:
        lines = path.read_text().splitlines()
        lines[200] = lines[200].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert done.stderr.startswith("chain_post: ")
    assert results(done.stdout) == {}


def test_deck_wires_each_chain_for_its_ratio():
    deck = [line.split() for line in (ROOT / "benches" / "chain_div23.sp").read_text().splitlines()]
    for ratio in post.RATIOS:
        stages = {words[0]: words[1:] for words in deck if words and words[0].startswith("xstage") and
                  words[0].endswith(f"_{ratio}")}
        supply = f"vdd_{ratio}"
        assert len(stages) == 4
        program = 16
        for index in range(4):
            clock, bit, mod_in, q, mod_out, vdd, vss, cell = stages[f"xstage{index}_{ratio}"]
            assert (clock, q, mod_out, vdd, vss, cell) == (f"clk{index}_{ratio}", f"clk{index + 1}_{ratio}",
                                                           f"mod{index}_{ratio}", supply, "0", "DIV23_X1")
            assert mod_in == (f"mod{index + 1}_{ratio}" if index < 3 else supply)
            assert bit in (supply, "0")
            program += (bit == supply) << index
        print(f"chain: deck's chain {ratio} divides by {program}")
        assert program == ratio
        driver = [words for words in deck if words and words[0] == f"xdriver_{ratio}"]
        assert driver == [[f"xdriver_{ratio}", f"clk0_{ratio}", f"in_{ratio}", supply, "0", "sg13g2_inv_1"]]
