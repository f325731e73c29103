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


# working branch at tt: vreg 0.96 to 1.20 V, vref 0.183 to 0.208 V
RANGES = {"vreg": (0.94, 1.22), "vref": (0.178, 0.213)}


def test_a_point_on_the_branch():
    assert measure.on_branch([1.04], [0.194], RANGES)
    assert measure.on_branch([0.94, 1.22], [0.178, 0.213], RANGES)


@pytest.mark.parametrize("vreg, vref", [
    (0.93, 0.194),   # vreg too low
    (1.47, 0.194),   # vreg too high: the second state's level
    (1.04, 0.0),     # vref too low: the loop's zero-current state
    (1.04, 0.545),   # vref too high: the second state's level
])
def test_a_point_off_the_branch(vreg, vref):
    assert not measure.on_branch([vreg], [vref], RANGES)
    # one point off among points on the branch, first and last
    assert not measure.on_branch([vreg, 1.04], [vref, 0.194], RANGES)
    assert not measure.on_branch([1.04, vreg], [0.194, vref], RANGES)


@pytest.mark.parametrize("vreg, vref, ranges", [
    (None, [0.194], RANGES),
    ([1.04], None, RANGES),
    ([], [], RANGES),
    ([1.04, 1.05], [0.194], RANGES),
    ([float("nan")], [0.194], RANGES),
    ([1.04], [0.194], {"vref": (0.178, 0.213)}),
])
def test_a_missing_branch_value_fails(vreg, vref, ranges):
    with pytest.raises(measure.MeasureError):
        measure.on_branch(vreg, vref, ranges)


def reach(vrefs, vregs, drift=0.0):
    return {"vref": vrefs, "vreg": vregs, "vref_drift": [drift] * len(vrefs), "vreg_drift": [drift] * len(vregs)}


def test_branch_ranges_span_the_reach_in_either_order():
    expected = {"vref": (0.180, 0.215), "vreg": (0.90, 1.26)}
    for vrefs, vregs in (([0.185, 0.210], [0.92, 1.24]), ([0.210, 0.185], [1.24, 0.92])):
        ranges = measure.branch_ranges(reach(vrefs, vregs), {"vref": 5e-3, "vreg": 20e-3})
        for name in expected:
            assert ranges[name] == pytest.approx(expected[name])


def test_branch_ranges_refuse_an_unsettled_or_missing_reach():
    with pytest.raises(measure.MeasureError):
        measure.branch_ranges(reach([0.185, 0.210], [0.92, 1.24], drift=1e-3))
    falling = reach([0.185, 0.210], [0.92, 1.24])
    falling["vreg_drift"] = [0.0, -3e-3]
    with pytest.raises(measure.MeasureError):
        measure.branch_ranges(falling)
    with pytest.raises(measure.MeasureError):
        measure.branch_ranges(reach([], []))
    incomplete = reach([0.185], [0.92])
    del incomplete["vreg_drift"]
    with pytest.raises(measure.MeasureError):
        measure.branch_ranges(incomplete)


def write_columns(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9g}" for value in row) + "\n")


def test_branch_holds_over_every_file(tmp_path):
    write_columns(tmp_path / "core_reach", ["code", "temp", "supply", *measure.REACH_COLUMNS],
                  [(0, 0, 1.5, 0.206, 0.961, 0, 0), (31, 70, 3.3, 0.183, 1.200, 0, 0)])
    write_columns(tmp_path / "on", ["temp-sweep", "v(vref)", "v(xcore.vreg)"], [(0, 0.206, 0.96), (70, 0.183, 1.20)])
    write_columns(tmp_path / "off", ["temp-sweep", "v(vref)", "v(xcore.vreg)"], [(0, 0.545, 1.47), (70, 0.183, 1.20)])
    assert measure.branch_holds(str(tmp_path), ["on"])
    assert not measure.branch_holds(str(tmp_path), ["on", "off"])
    assert not measure.branch_holds(str(tmp_path), ["off", "on"])
    with pytest.raises(measure.MeasureError):
        measure.branch_holds(str(tmp_path), ["on", "missing"])
    os.remove(tmp_path / "core_reach")
    with pytest.raises(measure.MeasureError):
        measure.branch_holds(str(tmp_path), ["on"])
