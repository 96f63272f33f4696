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


@pytest.fixture
def run_folder(tmp_path):
    """A run folder as a deck leaves it: 2 GHz fmax, and 3 fJ per output cycle at 1 GHz."""
    fmax = 2.0
    for factor in ("0.95", "1.05"):
        write_waveform(tmp_path / f"tog_drive_at_{factor}.txt", toggling(1e-9 / (float(factor) * fmax), 2))
    energy = toggling(1e-9, 2)
    energy["dut"] = [-1.25e-6] * len(energy["time"])
    write_waveform(tmp_path / "tog_drive_energy.txt", energy)
    (tmp_path / "run.log").write_text(f"fmax_ghz = {fmax:.10e}\nenergy_fj = 3.0000000000e+00\n")
    return tmp_path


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
    assert found["divides_at_0p95"] == 1
    assert found["divides_at_1p05"] == 1
    assert found["energy_check_pct"] == pytest.approx(0, abs=0.01)
    assert "divides by 2" in done.stderr


def test_script_prefixes_other_setups(run_folder):
    for path in run_folder.glob("tog_drive_*"):
        path.rename(path.with_name(path.name.replace("drive", "anchor")))
    (run_folder / "run.log").write_text("anchor_fmax_ghz = 2.0\nanchor_energy_fj = 3.0\n")
    done = run_post(run_folder, "anchor")
    assert done.returncode == 0, done.stderr
    assert set(figures(done.stdout)) == {"anchor_divides_at_0p95", "anchor_divides_at_1p05", "anchor_energy_check_pct"}


def test_script_fails_where_it_does_not_divide_at_095(run_folder):
    write_waveform(run_folder / "tog_drive_at_0.95.txt", toggling(1e-9 / (0.95 * 2.0), 3))
    done = run_post(run_folder)
    assert done.returncode != 0
    assert "does not divide by 2 at 0.95" in done.stderr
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
