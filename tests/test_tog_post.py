"""Toggle bench post script"""

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "tog_post.py"
CASES = Path(__file__).parent / "cases"
VDD = 1.2
CV2_FJ = 10 * VDD**2

module_spec = importlib.util.spec_from_file_location("tog_post", SCRIPT)
post = importlib.util.module_from_spec(module_spec)
module_spec.loader.exec_module(post)


def pulse(offset, width, edge=20e-12):
    """VDD for width from offset 0, on ramps of edge that cross VDD/2 at 0 and at width."""
    return VDD * max(0.0, min(1.0, (offset + edge / 2) / edge, (width + edge / 2 - offset) / edge))


def periodic(time, period, delay, edge=20e-12):
    return [pulse((moment - delay + edge / 2) % period - edge / 2, period / 2) for moment in time]


def toggling(period, ratio, cycles=46, steps=64):
    """A clock and an output of ratio times its period, sampled steps times a clock period."""
    time = [i * period / steps for i in range(cycles * steps + 1)]
    return {
        "time": time,
        "clock": periodic(time, period, 0),
        "output": periodic(time, ratio * period, 0.3 * period),
        "supply": [VDD] * len(time),
    }


def write_waveform(path, columns):
    names = list(columns)
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{columns[name][i]: .8e}" for name in names) for i in range(len(columns["time"]))]
    path.write_text("\n".join(lines) + "\n")


def deck_log(fmax=2.0, energy=3.0, setup="drive"):
    return f"tog: {setup} trial 5 at {fmax:.6g} GHz divides 1\ntog: {setup} fmax_ghz {fmax:.6g}\ntog: {setup} energy_fj {energy:.6g}\n"


def write_setup(folder, setup, fmax=2.0, ratio_at_095=2, ratio_at_1gHz=2):
    """The waveforms a setup leaves: fmax as given, 3 fJ per output cycle at 1 GHz."""
    for factor, ratio in (("0.95", ratio_at_095), ("1.05", 2)):
        write_waveform(folder / f"tog_{setup}_at_{factor}.txt", toggling(1e-9 / (float(factor) * fmax), ratio))
    energy = toggling(1e-9, ratio_at_1gHz)
    energy["dut"] = [-1.25e-6] * len(energy["time"])
    write_waveform(folder / f"tog_{setup}_energy.txt", energy)


@pytest.fixture
def run_folder(tmp_path):
    """A run folder as the deck leaves it for the setup drive."""
    write_setup(tmp_path, "drive")
    (tmp_path / "run.log").write_text(deck_log())
    return tmp_path


@pytest.fixture
def three_setups(tmp_path):
    """A run folder of the cell and both kit setups."""
    for setup in ("drive", "kit", "kit_anchor"):
        write_setup(tmp_path, setup)
    (tmp_path / "run.log").write_text("".join(deck_log(setup=setup) for setup in ("drive", "kit", "kit_anchor")))
    return tmp_path


KIT_FIGURES = {f"{prefix}_{name}" for prefix in ("kit", "kit_anchor")
               for name in ("fmax_ghz", "divides_at_0p95", "divides_at_1p05", "energy_fj", "energy_check_pct")}


def run_post(folder, *setups):
    environment = os.environ | {"SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, str(SCRIPT), *(setups or ["drive"])], env=environment, cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def test_hand_case_switches_read_cv2():
    columns = post.read_waveform(CASES / "tog_switch10f_energy.txt")
    energy, cycles = post.energy_per_cycle(columns)
    assert cycles >= 4
    assert energy * 1e15 == pytest.approx(CV2_FJ, rel=0.03)


@pytest.mark.xfail(strict=True, reason="reads 15.4 fJ, 7% over C V^2, with the benches' 20 ps input edges (14.7 fJ with "
                   "150 ps edges): the loaded output overshoots to -0.06 and 1.27 V and the unloaded reference's to "
                   "-0.17 and 1.41 V, so the reference does not cancel the driver's own share")
def test_hand_case_kit_driver_reads_cv2():
    columns = post.read_waveform(CASES / "tog_cap10f_energy.txt")
    energy, _ = post.energy_per_cycle(columns)
    assert energy * 1e15 == pytest.approx(CV2_FJ, rel=0.03)


def test_window_just_inside_and_just_past():
    columns = post.read_waveform(CASES / "tog_switch10f_energy.txt")
    time, current = columns["time"], columns["driver"]
    whole = post.integral(time, current, time[0], time[-1])
    inside = post.integral(time, current, time[0] + 1e-15, time[-1] - 1e-15)
    assert inside == pytest.approx(whole, rel=1e-4, abs=0)
    with pytest.raises(post.PostError):
        post.integral(time, current, time[0], time[-1] + 1e-15)
    with pytest.raises(post.PostError):
        post.integral(time, current, time[0] - 1e-15, time[-1])


def test_integral_of_a_constant():
    time = [i * 1e-11 for i in range(101)]
    current = [2e-6] * len(time)
    assert post.integral(time, current, 0.25e-9, 0.75e-9) * 1e15 == pytest.approx(1)


def test_edge_counter_on_divide_by_two():
    columns = toggling(0.5e-9, 2)
    divides, edges = post.divides_by_two(columns["time"], columns["clock"], columns["output"], VDD / 2)
    assert divides
    assert edges == 17


def test_edge_counter_on_divide_by_three():
    columns = toggling(0.5e-9, 3)
    divides, edges = post.divides_by_two(columns["time"], columns["clock"], columns["output"], VDD / 2)
    assert not divides
    assert edges == 12


def test_edge_counter_spacing_just_inside_and_just_past():
    period = 0.5e-9
    for shift, expected in ((0.009, True), (0.011, False)):
        columns = toggling(period, 2)
        rises = [0.3 * period + 2 * period * (k + shift * (k % 2)) for k in range(23)]
        columns["output"] = [max(pulse(moment - rise, period) for rise in rises) for moment in columns["time"]]
        assert post.divides_by_two(columns["time"], columns["clock"], columns["output"], VDD / 2)[0] is expected


def test_energy_per_cycle_adds_driver_less_reference():
    columns = toggling(1e-9, 2)
    count = len(columns["time"])
    columns |= {"dut": [-1e-6] * count, "driver": [-0.5e-6] * count, "reference": [-0.25e-6] * count}
    energy, _ = post.energy_per_cycle(columns)
    assert energy * 1e15 == pytest.approx(VDD * 1.25e-6 * 2e-9 * 1e15)


def test_script_prints_every_figure(run_folder):
    done = run_post(run_folder)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found == {"fmax_ghz": 2.0, "divides_at_0p95": 1, "divides_at_1p05": 1, "energy_fj": 3.0,
                     "energy_check_pct": pytest.approx(0, abs=0.01)}
    assert list(found)[0] == "fmax_ghz"
    assert "divides by 2" in done.stderr


def test_script_prefixes_other_setups(three_setups):
    done = run_post(three_setups, "drive", "kit", "kit_anchor")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert KIT_FIGURES < set(found)
    assert {"fmax_ghz", "energy_fj", "energy_check_pct"} < set(found)


def test_cell_below_its_bracket_drops_only_its_own_figures(three_setups):
    log = three_setups / "run.log"
    log.write_text(log.read_text().replace("tog: drive fmax_ghz 2", "tog: drive does not divide at its bracket bottom 0.8 GHz"))
    write_setup(three_setups, "drive", ratio_at_1gHz=1)
    for path in three_setups.glob("tog_drive_at_*"):
        path.unlink()
    done = run_post(three_setups, "drive", "kit", "kit_anchor")
    assert done.returncode == 0, done.stderr
    assert set(figures(done.stdout)) == KIT_FIGURES
    assert "drive does not divide at the bottom of its bracket" in done.stderr


def test_cell_that_fails_its_energy_run_keeps_its_rate(three_setups):
    # A cell that divides up to 0.98 GHz cannot divide in the 1 GHz energy run
    log = three_setups / "run.log"
    log.write_text(log.read_text().replace("tog: drive fmax_ghz 2", "tog: drive fmax_ghz 0.98"))
    write_setup(three_setups, "drive", fmax=0.98, ratio_at_1gHz=3)
    done = run_post(three_setups, "drive", "kit", "kit_anchor")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["fmax_ghz"] == 0.98
    assert "energy_fj" not in found and "energy_check_pct" not in found
    assert KIT_FIGURES < set(found)
    assert "drive does not divide by 2 in the 1 GHz energy run" in done.stderr


def test_no_fmax_where_it_does_not_divide_at_095(three_setups):
    write_setup(three_setups, "kit", ratio_at_095=3)
    done = run_post(three_setups, "drive", "kit", "kit_anchor")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert "kit_fmax_ghz" not in found
    assert found["kit_divides_at_0p95"] == 0
    assert found["kit_energy_fj"] == 3.0
    assert found["fmax_ghz"] == 2.0 and found["kit_anchor_fmax_ghz"] == 2.0
    assert "does not divide by 2 at 0.95" in done.stderr


@pytest.mark.parametrize("change, text", [
    (lambda log: log + "tog: drive does not divide at its bracket bottom 0.5 GHz\n", "both an fmax and a failing"),
    (lambda log: log.replace("tog: drive fmax_ghz 2\n", ""), "neither an fmax nor"),
    (lambda log: log.replace("tog: drive energy_fj 3\n", ""), "no energy_fj"),
    (lambda log: log.replace("fmax_ghz 2", "fmax_ghz two"), "neither an fmax nor"),
])
def test_script_fails_on_a_deck_report_it_cannot_read(run_folder, change, text):
    log = run_folder / "run.log"
    log.write_text(change(log.read_text()))
    done = run_post(run_folder)
    assert done.returncode != 0
    assert text in done.stderr
    assert figures(done.stdout) == {}


def test_script_fails_for_a_setup_the_deck_did_not_run(run_folder):
    done = run_post(run_folder, "drive", "kit")
    assert done.returncode != 0
    assert "for kit" in done.stderr
    assert figures(done.stdout) == {}


@pytest.mark.parametrize("damage", ["missing", "empty", "garbled"])
@pytest.mark.parametrize("name", ["tog_drive_at_0.95.txt", "tog_drive_energy.txt", "run.log"])
def test_script_fails_on_a_damaged_file(run_folder, name, damage):
    path = run_folder / name
    if damage == "missing":
        path.unlink()
    elif damage == "empty":
        path.write_text("")
    else:
        lines = path.read_text().splitlines()
        lines[len(lines) // 2] = lines[len(lines) // 2][:20] + "#"
        path.write_text("\n".join(lines[: len(lines) // 2 + 1]).replace("=", "?") + "\n")
    done = run_post(run_folder)
    assert done.returncode != 0
    assert done.stderr.startswith("tog_post: ")
    assert figures(done.stdout) == {}


@pytest.mark.parametrize("count, good", [(33, True), (32, False)])
def test_clock_edges_at_and_just_under_the_count_needed(count, good):
    columns = toggling(0.5e-9, 2, cycles=count)
    assert len(post.rising_edges(columns["time"], columns["clock"], VDD / 2)) == count
    if good:
        assert post.clock_period(columns["time"], columns["clock"], VDD / 2) == pytest.approx(0.5e-9)
    else:
        with pytest.raises(post.PostError, match="32 rising clock edges"):
            post.clock_period(columns["time"], columns["clock"], VDD / 2)


def test_output_edges_just_under_the_count_needed():
    period = 0.5e-9
    columns = toggling(period, 2)
    columns["output"] = [0.0 if moment < 14 * period else level
                         for moment, level in zip(columns["time"], columns["output"])]
    assert post.divides_by_two(columns["time"], columns["clock"], columns["output"], VDD / 2) == (False, 16)


def test_energy_of_zero_fails():
    columns = toggling(1e-9, 2)
    columns["dut"] = [0.0] * len(columns["time"])
    with pytest.raises(post.PostError, match="per output cycle"):
        post.energy_per_cycle(columns)


def test_bench_with_a_cell_below_its_bracket(tmp_path):
    # Stand-ins: a divider that never divides, ideal-latch kit flops that divide
    # at every rate tried and draw 1.2 V over 10 kohm, which is 288 fJ in 2 ns
    deck = (ROOT / "benches" / "tog_div2s_x1.sp").read_text().splitlines()
    standins = CASES / "tog_standins.sp"
    text = [deck[0], ".param vdd=1.2", f".include {standins}", *deck[1:]]
    (tmp_path / "deck.sp").write_text("\n".join(text) + "\n")
    print("bench: ngspice on the deck with stand-in cells")
    with open(tmp_path / "run.log", "w") as log:
        ran = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, stdout=log, stderr=subprocess.STDOUT,
                             stdin=subprocess.DEVNULL, timeout=300)
    assert ran.returncode == 0, (tmp_path / "run.log").read_text()[-2000:]
    log = (tmp_path / "run.log").read_text()
    assert "tog: drive does not divide at its bracket bottom 0.8 GHz" in log
    assert not (tmp_path / "tog_drive_at_0.95.txt").exists()

    done = run_post(tmp_path, "drive", "kit", "kit_anchor")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert set(found) == KIT_FIGURES
    assert found["kit_energy_fj"] == pytest.approx(288, rel=1e-3)
    assert found["kit_anchor_energy_fj"] == pytest.approx(288, rel=1e-3)
    assert 3.2 < found["kit_fmax_ghz"] <= 6.4


def test_rising_edge_is_interpolated_between_samples():
    time = [0.0, 1e-9, 2e-9, 3e-9]
    value = [0.0, 0.0, 1.2, 1.2]
    assert post.rising_edges(time, value, 0.3) == [pytest.approx(1.25e-9)]


def test_integral_interpolates_the_window_ends_of_a_ramp():
    time = [0.0, 1e-9, 2e-9]
    value = [0.0, 1.0, 3.0]
    # The ramp reads 0.25 at 0.25 ns and 2.0 at 1.5 ns
    assert post.interpolate(time, value, 0.25e-9) == pytest.approx(0.25)
    assert post.interpolate(time, value, 1.5e-9) == pytest.approx(2.0)
    assert post.integral(time, value, 0.25e-9, 1.5e-9) == pytest.approx((0.25 + 1.0) / 2 * 0.75e-9 + (1.0 + 2.0) / 2 * 0.5e-9)


@pytest.mark.parametrize("offset", [0.0, 5e-9])
def test_energy_window_starts_after_the_first_quarter(offset):
    # Output edges at 0.3 + 2k ns, so 17 edges and 16 cycles lie after the first quarter of 46 ns
    columns = toggling(1e-9, 2)
    columns["time"] = [moment + offset for moment in columns["time"]]
    columns["dut"] = [-1e-6] * len(columns["time"])
    assert post.energy_per_cycle(columns)[1] == 16


@pytest.mark.parametrize("error, good", [(0.005, True), (0.015, False)])
def test_clock_of_the_saved_runs_just_inside_and_just_past_one_percent(run_folder, error, good):
    write_waveform(run_folder / "tog_drive_at_0.95.txt", toggling(1e-9 / (0.95 * 2.0 * (1 + error)), 2))
    done = run_post(run_folder)
    assert (done.returncode == 0) is good, done.stderr
    if not good:
        assert "the clock runs at" in done.stderr


def test_waveform_of_three_points_is_read(tmp_path):
    path = tmp_path / "three.txt"
    write_waveform(path, {"time": [0.0, 1e-9, 2e-9], "clock": [0.0, 1.2, 0.0]})
    assert post.read_waveform(path)["clock"] == [0.0, 1.2, 0.0]
    write_waveform(path, {"time": [0.0, 1e-9], "clock": [0.0, 1.2]})
    with pytest.raises(post.PostError, match="2 time points"):
        post.read_waveform(path)
