"""Waveform measurements of the characteriser"""

import numpy as np
import pytest

from dual_latch import char, measure
from dual_latch.measure import MeasureError

VDD = 1.2


def ramp(start, duration, top=VDD, stop=2e-9, points=2001, falling=False):
    time = np.linspace(0, stop, points)
    value = np.clip((time - start) / duration, 0, 1) * top
    return time, (top - value if falling else value)


def test_crossing_of_a_ramp():
    time, value = ramp(0.5e-9, 0.1e-9)
    assert measure.crossing(time, value, 0.6, "rise", 0, 2e-9) == pytest.approx(0.55e-9, abs=1e-13)


def test_crossing_window_just_inside_and_just_past():
    time, value = ramp(0.5e-9, 0.1e-9)
    assert measure.crossing(time, value, 0.6, "rise", 0, 0.551e-9) == pytest.approx(0.55e-9, abs=1e-13)
    with pytest.raises(MeasureError):
        measure.crossing(time, value, 0.6, "rise", 0, 0.549e-9)
    with pytest.raises(MeasureError):
        measure.crossing(time, value, 0.6, "rise", 0.551e-9, 2e-9)


def test_crossing_on_a_sample_at_the_window_ends():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    value = np.array([0.0, 0.6, 1.2, 1.2])
    print("crossing on the sample at 1 ns, window starting and ending there")
    assert measure.crossing(time, value, 0.6, "rise", 1e-9, 3e-9) == 1e-9
    assert measure.crossing(time, value, 0.6, "rise", 0, 1e-9) == 1e-9
    with pytest.raises(MeasureError):
        measure.crossing(time, value, 0.6, "rise", 1.001e-9, 3e-9)
    with pytest.raises(MeasureError):
        measure.crossing(time, value, 0.6, "rise", 0, 0.999e-9)


def test_crossing_level_just_reached_and_just_missed():
    time, value = ramp(0.5e-9, 0.1e-9, top=0.601)
    assert measure.crossing(time, value, 0.6, "rise", 0, 2e-9) > 0.5e-9
    time, value = ramp(0.5e-9, 0.1e-9, top=0.599)
    with pytest.raises(MeasureError):
        measure.crossing(time, value, 0.6, "rise", 0, 2e-9)


def test_crossing_direction():
    time, value = ramp(0.5e-9, 0.1e-9, falling=True)
    assert measure.crossing(time, value, 0.6, "fall", 0, 2e-9) == pytest.approx(0.55e-9, abs=1e-13)
    with pytest.raises(MeasureError):
        measure.crossing(time, value, 0.6, "rise", 0, 2e-9)


def test_transition_is_twenty_to_eighty():
    time, value = ramp(0.5e-9, 0.1e-9)
    assert measure.transition(time, value, VDD, "rise", 0, 2e-9) == pytest.approx(0.06e-9, abs=1e-13)
    time, value = ramp(0.5e-9, 0.1e-9, falling=True)
    assert measure.transition(time, value, VDD, "fall", 0, 2e-9) == pytest.approx(0.06e-9, abs=1e-13)


def test_transition_top_just_past_and_just_short_of_eighty():
    time, value = ramp(0.5e-9, 0.1e-9, top=0.801 * VDD)
    assert measure.transition(time, value, VDD, "rise", 0, 2e-9) > 0
    time, value = ramp(0.5e-9, 0.1e-9, top=0.799 * VDD)
    with pytest.raises(MeasureError):
        measure.transition(time, value, VDD, "rise", 0, 2e-9)


def test_delay_between_half_points():
    time, source = ramp(0.5e-9, 0.1e-9)
    _, target = ramp(0.7e-9, 0.2e-9, falling=True)
    assert measure.delay(time, source, target, VDD, "rise", "fall", 0, 2e-9) == pytest.approx(0.25e-9, abs=1e-13)


def test_integral_and_its_window():
    time = np.linspace(0, 1e-9, 101)
    current = np.full_like(time, 2e-6)
    assert measure.integral(time, current, 0.25e-9, 0.75e-9) == pytest.approx(1e-15, rel=1e-6, abs=0)
    with pytest.raises(MeasureError):
        measure.integral(time, current, 0.5e-9, 1.01e-9)


def test_integral_of_a_pulse_inside_the_window():
    time = np.linspace(0, 1e-9, 101)
    current = np.clip(1 - np.abs(time - 0.5e-9) / 0.1e-9, 0, None) * 2e-6
    print("triangle of 0.2 ns base and 2 uA peak")
    assert measure.integral(time, current, 0.25e-9, 0.75e-9) == pytest.approx(2e-16, rel=1e-6, abs=0)
    assert measure.integral(time, current, 0.25e-9, 0.5e-9) == pytest.approx(1e-16, rel=1e-6, abs=0)


def test_integral_window_at_and_just_past_the_run_ends():
    time = np.linspace(0, 1e-9, 101)
    current = np.full_like(time, 2e-6)
    print("window from the first to the last time point")
    assert measure.integral(time, current, 0, 1e-9) == pytest.approx(2e-15, rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        measure.integral(time, current, -0.01e-9, 0.5e-9)
    with pytest.raises(MeasureError):
        measure.integral(time, current, 0.5e-9, 0.5e-9)


def test_slowest_in_both_orders():
    assert measure.slowest([0.4, 0.5]) == 0.5
    assert measure.slowest([0.5, 0.4]) == 0.5
    with pytest.raises(MeasureError):
        measure.slowest([])
    with pytest.raises(MeasureError):
        measure.slowest([0.4, float("nan")])


NAMES = ["v(clk)", "v(q)"]


def test_wrdata_reads(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time v(clk) v(q)\n 0 0 1.2\n 1e-9 1.2 0\n")
    waves = measure.read_wrdata(path, NAMES)
    assert list(waves["v(q)"]) == [1.2, 0]


def test_wrdata_missing(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", NAMES)


def test_wrdata_empty(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("")
    with pytest.raises(MeasureError, match="empty"):
        measure.read_wrdata(path, NAMES)


@pytest.mark.parametrize("text", [
    " time v(clk) v(q)\n 0 0 1.2\n 1e-9 1.2 x\n",
    " time v(clk) v(q)\n 0 0 1.2\n 1e-9 1.2\n",
    " time v(clk)\n 0 0\n 1e-9 1.2\n",
    " time v(clk) v(q)\n 1e-9 0 1.2\n 0 1.2 0\n",
])
def test_wrdata_garbled(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, NAMES)


def test_log_missing(tmp_path):
    with pytest.raises(char.CharError, match="no ngspice log"):
        char.read_log(tmp_path / "ngspice.log")


def test_log_with_error(tmp_path):
    path = tmp_path / "ngspice.log"
    path.write_text("DLCHAR mpw_high 0.02 bound 1e-10\nError: RHS \"(vq\" invalid\n")
    with pytest.raises(char.CharError, match="ngspice reported"):
        char.read_log(path)


def test_log_with_failed_measure(tmp_path):
    path = tmp_path / "ngspice.log"
    path.write_text(" meas tran vq find v(q) at=1e-9 failed!\n")
    with pytest.raises(char.CharError):
        char.read_log(path)


def test_log_values_and_missing_key(tmp_path):
    path = tmp_path / "ngspice.log"
    path.write_text("DLCHAR mpw_high 0.02 top 1\nDLCHAR mpw_high 0.02 bound 9.5E-11\nDLCHAR mpw_low 0.02 bound oops\n")
    results = char.read_log(path)
    assert char.search_bound(results, "mpw_high", 0.02) == pytest.approx(0.095)
    with pytest.raises(char.CharError, match="no mpw_high 0.08"):
        char.number(results, ("mpw_high", "0.08", "bound"))
    with pytest.raises(char.CharError, match="not a number"):
        char.number(results, ("mpw_low", "0.02", "bound"))


def test_search_that_fails_at_its_top(tmp_path):
    path = tmp_path / "ngspice.log"
    path.write_text("DLCHAR min_period 0.02 top 0\nDLCHAR min_period 0.02 bound 2E-09\n")
    with pytest.raises(char.CharError, match="fails even at the top"):
        char.search_bound(char.read_log(path), "min_period", 0.02)


def test_unknown_corner():
    with pytest.raises(char.CharError, match="unknown corner fast"):
        char.corner_for("fast")


def test_corner_library_names():
    assert char.CORNERS["typ"].library == "dual_latch_typ_1p20V_25C"
    assert char.CORNERS["slow"].library == "dual_latch_slow_1p08V_125C"


def test_missing_extracted_netlist(tmp_path):
    with pytest.raises(char.CharError, match="no extracted netlist"):
        char.characterise(["typ"], build=tmp_path, extracted=tmp_path / "extracted", run_extract=False)
    assert not list(tmp_path.rglob("*.lib"))
