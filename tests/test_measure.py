import math
import os

import pytest

from elkora import measure

CASES = os.path.join(os.path.dirname(__file__), "cases")


def ramp(start, stop, count):
    return [start + (stop - start) * index / (count - 1) for index in range(count)]


def test_box_tc_of_a_straight_line():
    temps = ramp(0, 70, 15)
    volts = [0.2 + 10e-6 * t for t in temps]
    # 0.7 mV over a mean of 200.35 mV and 70 C
    assert measure.box_tc_ppm(temps, volts) == pytest.approx(0.7e-3 / (0.20035 * 70) * 1e6, rel=1e-9)


def test_box_tc_takes_the_box_not_the_ends():
    temps = [0, 35, 70]
    volts = [0.200, 0.201, 0.200]
    assert measure.box_tc_ppm(temps, volts) == pytest.approx(1e-3 / (0.601 / 3 * 70) * 1e6)


def test_line_sensitivity():
    supplies = ramp(1.5, 3.3, 10)
    volts = [0.2 + 1e-3 * (v - 1.5) for v in supplies]
    assert measure.line_sensitivity_pct_per_v(supplies, volts) == pytest.approx(1.8e-3 / (0.2009 * 1.8) * 100)


def test_best_and_worst_in_both_orders():
    assert measure.best({3: 40.0, 20: 12.0}) == 20
    assert measure.best({3: 12.0, 20: 40.0}) == 3
    assert measure.worst({3: 40.0, 20: 12.0}) == 3
    assert measure.worst({3: 12.0, 20: 40.0}) == 20


def test_ties_go_to_the_lowest_key():
    assert measure.best({9: 1.0, 2: 1.0}) == 2
    assert measure.worst({9: 1.0, 2: 1.0}) == 2


def test_nothing_to_choose_from():
    with pytest.raises(measure.MeasureError):
        measure.best({})
    with pytest.raises(measure.MeasureError):
        measure.worst({})


def test_line_fit():
    slope, intercept = measure.line_fit([0, 10, 20], [0.1, 0.1005, 0.101])
    assert slope == pytest.approx(50e-6)
    assert intercept == pytest.approx(0.1)


def test_value_at_interpolates_and_refuses_outside():
    assert measure.value_at([0, 1, 2], [0, 10, 30], 1.5) == pytest.approx(20)
    with pytest.raises(measure.MeasureError):
        measure.value_at([0, 1, 2], [0, 10, 30], 2.5)


def exponential(tau, final, initial, stop, count=20001):
    times = ramp(0, stop, count)
    return times, [final + (initial - final) * math.exp(-t / tau) for t in times]


def test_settle_time_of_an_exponential():
    times, values = exponential(1e-6, 0.2, 0.0, 20e-6)
    # within 1 mV of 200 mV after tau ln(200)
    assert measure.settle_time(times, values, 0.2, 1e-3) == pytest.approx(1e-6 * math.log(200), rel=1e-3)


def test_settle_time_from_above_and_from_a_later_start():
    times, values = exponential(2e-6, 0.2, 0.4, 40e-6)
    expected = 2e-6 * math.log(200)
    assert measure.settle_time(times, values, 0.2, 1e-3) == pytest.approx(expected, rel=1e-3)
    shifted = [t + 5e-6 for t in times]
    assert measure.settle_time([0.0] + shifted, [0.4] + values, 0.2, 1e-3, start=5e-6) == pytest.approx(expected, rel=1e-3)


def test_settle_time_counts_a_late_excursion():
    times = ramp(0, 10, 101)
    values = [0.2] * 101
    values[60] = 0.25
    assert measure.settle_time(times, values, 0.2, 1e-3) == pytest.approx(6.0 + 0.1 * (0.049 / 0.05), rel=1e-6)


def test_settle_time_fails_when_unsettled_or_never_out():
    times, values = exponential(1e-6, 0.2, 0.0, 3e-6)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, values, 0.2, 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.settle_time([0, 1, 2], [0.2, 0.2, 0.2], 0.2, 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.settle_time([0, 1, 2], [0.0, 0.1, 0.2], 0.2, 0.0)


def test_first_crossing_tells_the_edges_apart():
    times = [0, 1, 2, 3, 4]
    values = [0, 1, 1, 0, 0]
    assert measure.first_crossing(times, values, 0.5, rising=True) == pytest.approx(0.5)
    assert measure.first_crossing(times, values, 0.5, rising=False) == pytest.approx(2.5)
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(times, values, 0.5, rising=True, start=1)


def test_unsorted_or_mismatched_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.box_tc_ppm([0, 70, 35], [0.2, 0.2, 0.2])
    with pytest.raises(measure.MeasureError):
        measure.box_tc_ppm([0, 70], [0.2])
    with pytest.raises(measure.MeasureError):
        measure.box_tc_ppm([0, 70], [0.2, float("nan")])
    with pytest.raises(measure.MeasureError):
        measure.box_tc_ppm([0, 70], [-0.2, -0.1])


def test_read_columns():
    columns = measure.read_columns(os.path.join(CASES, "wrdata_three_points.txt"), ["v(vref)"])
    assert columns["temp-sweep"] == [0.0, 35.0, 70.0]
    assert columns["v(vref)"][1] == pytest.approx(0.201)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_line.txt", "no_such_file.txt"])
def test_read_columns_refuses_bad_files(name):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(os.path.join(CASES, name))


def test_read_columns_wants_its_columns():
    with pytest.raises(measure.MeasureError):
        measure.read_columns(os.path.join(CASES, "wrdata_three_points.txt"), ["v(vout)"])
