"""Clock stops of the DIV2T_X1 toggle bench"""

import importlib.util
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "tog_post.py"
DECK = ROOT / "benches" / "tog_div2t_x1.sp"
REFERENCE = ROOT / "benches" / "tog_div2sr_x1.sp"

module_spec = importlib.util.spec_from_file_location("tog_post", SCRIPT)
post = importlib.util.module_from_spec(module_spec)
module_spec.loader.exec_module(post)

HELD = {("low", "low"): 1e-3, ("low", "high"): 1.26e-5, ("high", "low"): 1.35e-5, ("high", "high"): 1e-3}
TOPS = {("low", "low"), ("high", "high")}


def stop_lines(held=HELD, tops=TOPS, setup="drive"):
    lines = []
    for (clock, output), seconds in held.items():
        if seconds is None:
            lines.append(f"tog: {setup} hold clk_{clock} q_{output} loses the shortest stop 1E-09 s")
        else:
            top = int((clock, output) in tops)
            lines.append(f"tog: {setup} hold clk_{clock} q_{output} top {top} holds_s {seconds:.6G}")
    return "\n".join(lines) + "\n"


def results(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def fmin(text):
    """The figures of the stops alone, from a run.log holding text."""
    return post.fmin_figures("drive", post_results(text).get("drive", {}))


def post_results(text, folder=None):
    import tempfile
    with tempfile.TemporaryDirectory() as scratch:
        (Path(scratch) / "run.log").write_text(text)
        return post.deck_results(Path(scratch))


def test_fmin_from_the_shortest_stop():
    print("fmin: four stops, the shortest 12.6 us")
    assert fmin(stop_lines()) == {"fmin_mhz": pytest.approx(1 / (2 * 1.26e-5) * 1e-6)}


@pytest.mark.parametrize("shortest", [("low", "high"), ("high", "low")])
def test_fmin_picks_the_least_in_either_order(shortest):
    held = dict(HELD)
    other = ("high", "low") if shortest == ("low", "high") else ("low", "high")
    held[shortest], held[other] = 2e-5, 3e-5
    print(f"fmin: shortest stop with CLK {shortest[0]} and Q {shortest[1]}")
    assert fmin(stop_lines(held)) == {"fmin_mhz": pytest.approx(1 / (2 * 2e-5) * 1e-6)}


@pytest.mark.parametrize("seconds, above", [(1.0e-7, False), (0.99e-7, True)])
def test_fmin_at_and_just_past_5_mhz(seconds, above):
    held = dict(HELD)
    held[("high", "low")] = seconds
    value = fmin(stop_lines(held))["fmin_mhz"]
    assert (value > 5 + 1e-9) is above
    assert value == pytest.approx(5, rel=0.011)


def test_fmin_where_every_stop_holds_to_the_top():
    held = {stop: 1e-3 for stop in HELD}
    assert fmin(stop_lines(held, tops=set(held))) == {"fmin_mhz": pytest.approx(5e-4)}


def test_no_fmin_where_a_stop_loses_its_state_at_once():
    held = dict(HELD)
    held[("high", "high")] = None
    assert fmin(stop_lines(held)) == {}


@pytest.mark.parametrize("change, text", [
    (lambda log: log.replace("tog: drive hold clk_high q_low top 0 holds_s 1.35E-05\n", ""), "no clock stop with CLK high and Q low"),
    (lambda log: log.replace("holds_s 1.35E-05", "holds_s 1.35E-05x"), "no clock stop with CLK high and Q low"),
    (lambda log: log.replace("top 0 holds_s 1.35E-05", "top 2 holds_s 1.35E-05"), "no clock stop with CLK high and Q low"),
    (lambda log: log + "tog: drive hold clk_low q_high top 0 holds_s 2E-05\n", "twice"),
    (lambda log: log.replace("holds_s 1.26E-05", "holds_s 0"), "not positive"),
    (lambda log: "", "no clock stop"),
])
def test_unreadable_stops_fail(change, text):
    with pytest.raises(post.PostError, match=text):
        fmin(change(stop_lines()))


def run_post(folder, *words):
    environment = os.environ | {"SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, str(SCRIPT), *words], env=environment, cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


@pytest.fixture
def run_folder(tmp_path):
    """A run folder as tog_div2t_x1 leaves it, from the toggle bench's own test case."""
    sys.path.insert(0, str(Path(__file__).parent))
    from test_tog_post import deck_log, write_setup
    write_setup(tmp_path, "drive")
    (tmp_path / "run.log").write_text(deck_log() + stop_lines())
    return tmp_path


def test_script_prints_fmin_with_fmin_only(run_folder):
    with_stops = run_post(run_folder, "drive", "--fmin")
    assert with_stops.returncode == 0, with_stops.stderr
    assert results(with_stops.stdout)["fmin_mhz"] == pytest.approx(0.0396825, rel=1e-5)
    assert "holds least with CLK low and Q high" in with_stops.stderr
    without = run_post(run_folder, "drive")
    assert without.returncode == 0, without.stderr
    assert "fmin_mhz" not in results(without.stdout)


def test_script_fails_on_missing_stops_and_unknown_options(run_folder):
    log = run_folder / "run.log"
    log.write_text(log.read_text().replace("tog: drive hold clk_low q_low top 1 holds_s 0.001\n", ""))
    done = run_post(run_folder, "drive", "--fmin")
    assert done.returncode != 0 and "no clock stop with CLK low and Q low" in done.stderr
    assert results(done.stdout) == {}
    done = run_post(run_folder, "drive", "--stops")
    assert done.returncode != 0 and "unknown option --stops" in done.stderr


def deck_lines(path):
    return [line.strip() for line in path.read_text().splitlines()]


def instance(path, name):
    found = [line.split() for line in deck_lines(path) if line.split()[:1] == [name]]
    if len(found) != 1:
        raise ValueError(f"{path.name} has {len(found)} instances {name}")
    return found[0]


def test_drive_and_load_as_in_the_other_toggle_benches():
    for name in ("xdriver_drive", "xreference_drive", "cload_drive", "vclock_drive", "vdut_drive"):
        assert instance(DECK, name) == instance(REFERENCE, name), name
    assert instance(DECK, "xdut")[1:] == ["clk_drive", "q_drive", "q_n_drive", "vdd_drive", "0", "DIV2T_X1"]
    assert instance(DECK, "xload_drive")[1] == "q_drive"
    assert instance(DECK, "xhold")[1:] == ["clk_hold", "q_hold", "q_n_hold", "vdd_hold", "0", "DIV2T_X1"]
    assert instance(DECK, "xload_hold")[1] == "q_hold"
    assert instance(DECK, "cload_hold")[1:] == ["q_hold", "0", "2f"]


def test_energy_run_as_in_the_other_toggle_benches():
    deck = deck_lines(DECK)
    reference = deck_lines(REFERENCE)
    for line in deck:
        if line.startswith(("tran 15.625p", "meas tran charge_", "let energy_drive", "let window", "let warm",
                            "let edges", "let steps")):
            assert line in reference, line


def clock_deck(high, hold, pre=4):
    """A deck of the stop clock alone that measures its crossings."""
    text = DECK.read_text()
    wanted = [line for line in text.split("\n+")[0].splitlines() if line.startswith((".param", ".func"))]
    source = re.search(r"(?ms)^vclock_hold .*?\)$", text)[0]
    deck = "\n".join(["stop clock", ".param vdd=1.2", *wanted, source, "rload clk_hold 0 1k",
                      ".control", f"alterparam pre={pre}", f"alterparam high={high}", f"alterparam hold={hold}",
                      "reset", f"tran 0.1n {pre * 20e-9 + hold + 140e-9} 0 1n",
                      *[f"meas tran rise{k} when v(clk_hold)=0.6 rise={k}" for k in range(1, 11)],
                      *[f"meas tran fall{k} when v(clk_hold)=0.6 fall={k}" for k in range(1, 11)],
                      ".endc", ".end"])
    return deck


def test_stop_clock_holds_the_phase_it_names(tmp_path):
    for high in (0, 1):
        print(f"stop clock: ngspice with high={high}")
        (tmp_path / "clock.sp").write_text(clock_deck(high, 1e-6))
        ran = subprocess.run(["ngspice", "-b", "clock.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
        assert ran.returncode == 0, ran.stdout[-2000:]
        times = {name: float(value) for name, value in re.findall(r"(?m)^(rise\d+|fall\d+)\s*=\s*(\S+)", ran.stdout)}
        assert len(times) == 20, ran.stdout[-2000:]
        for k in range(1, 11):
            assert times[f"rise{k}"] == pytest.approx(k * 20e-9 - 10e-9 + (1e-6 if k > 4 else 0), abs=0.05e-9)
            shifted = k > 4 or (high and k == 4)
            assert times[f"fall{k}"] == pytest.approx(k * 20e-9 + (1e-6 if shifted else 0), abs=0.05e-9)


HOLD_CASE = Path(__file__).parent / "cases" / "div2t_x1_hold.json"
HAND_FACTOR = 1.5


def hand_estimate(case):
    """C times the voltage X may gain before Q leaves its 5% band, over the leakage into X, each the mean of both ends."""
    sweep = case["sweep"]
    limit = 0.95 * case["vdd"]
    for before, after in zip(sweep, sweep[1:]):
        if before["q_v"] >= limit > after["q_v"]:
            share = (before["q_v"] - limit) / (before["q_v"] - after["q_v"])
            margin = before["x_v"] + share * (after["x_v"] - before["x_v"])
            leak = before["leakage_a"] + share * (after["leakage_a"] - before["leakage_a"])
            devices = before["devices_f"] + share * (after["devices_f"] - before["devices_f"])
            break
    else:
        raise ValueError("Q stays within 5% of the supply over the whole sweep of X")
    start = sweep[0]
    if start["x_v"] != 0 or start["leakage_a"] <= 0 or leak <= 0:
        raise ValueError("the sweep must start at X = 0 V and take current from X throughout")
    capacitance = (start["devices_f"] + devices) / 2 + case["wiring_f"]
    return capacitance * (margin - start["x_v"]) / ((start["leakage_a"] + leak) / 2)


def test_shortest_hold_against_the_hand_estimate():
    case = json.loads(HOLD_CASE.read_text())
    estimate = hand_estimate(case)
    ratio = case["bench_hold_s"] / estimate
    print(f"hold: bench {case['bench_hold_s'] * 1e6:.2f} us ({case['bench_run']}), hand estimate {estimate * 1e6:.2f} us, "
          f"ratio {ratio:.2f}")
    assert 1 / HAND_FACTOR < ratio < HAND_FACTOR
    assert not 1 / HAND_FACTOR < 2 * ratio < HAND_FACTOR and not 1 / HAND_FACTOR < ratio / 2 < HAND_FACTOR


def test_hand_estimate_of_a_hand_case():
    # Q crosses 1.14 V at X = 0.43 V, where 100 pA has fallen to 57 pA, so 2 fF over a mean of 78.5 pA
    sweep = [{"x_v": 0.1 * k, "q_v": 1.2 if k < 5 else 1.0, "leakage_a": 100e-12 - 10e-12 * k, "devices_f": 1.5e-15}
             for k in range(7)]
    case = {"vdd": 1.2, "wiring_f": 0.5e-15, "sweep": sweep}
    assert hand_estimate(case) == pytest.approx(2e-15 * 0.43 / 78.5e-12)


@pytest.mark.parametrize("change", ["no crossing", "leak out", "late start"])
def test_hand_estimate_of_an_unusable_sweep_fails(change):
    sweep = [{"x_v": 0.1 * k, "q_v": 1.2 if k < 5 else 1.0, "leakage_a": 100e-12, "devices_f": 1.5e-15} for k in range(7)]
    if change == "no crossing":
        sweep = sweep[:5]
    elif change == "leak out":
        sweep[0]["leakage_a"] = -1e-12
    else:
        sweep = sweep[1:]
    with pytest.raises(ValueError):
        hand_estimate({"vdd": 1.2, "wiring_f": 0.0, "sweep": sweep})


def test_bench_finds_the_hold_of_a_stand_in(tmp_path):
    # Stand-in latches whose held high level leaves Q's 5% band 6.36 us into a stop
    # and whose held low level stays, so the stops with Q high end at 6.36 us less
    # the 5 ns before the restart that the bench watches
    deck = DECK.read_text().splitlines()
    standins = Path(__file__).parent / "cases" / "tog_div2t_standins.sp"
    (tmp_path / "deck.sp").write_text("\n".join([deck[0], ".param vdd=1.2", f".include {standins}", *deck[1:]]) + "\n")
    print("stops: ngspice on the deck with stand-in cells")
    with open(tmp_path / "run.log", "w") as log:
        ran = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, stdout=log, stderr=subprocess.STDOUT,
                             stdin=subprocess.DEVNULL, timeout=300)
    assert ran.returncode == 0, (tmp_path / "run.log").read_text()[-2000:]
    stops = post.deck_results(tmp_path)["drive"]["stops"]
    for (clock, output), stop in stops.items():
        print(f"stops: CLK {clock}, Q {output}: {stop}")
        assert stop["held"]
        if output == "low":
            assert stop["top"] and stop["seconds"] == pytest.approx(1e-3)
        else:
            assert not stop["top"] and 0.98 * 6.355e-6 <= stop["seconds"] <= 6.355e-6

    done = run_post(tmp_path, "drive", "--fmin")
    assert done.returncode == 0, done.stderr
    assert results(done.stdout)["fmin_mhz"] == pytest.approx(1 / (2 * 6.3e-6) * 1e-6, rel=0.01)
