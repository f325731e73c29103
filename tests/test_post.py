import math
import os
import shutil

import pytest

from elkora import measure, post

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def temps():
    return [5.0 * index for index in range(15)]


def core_reach(folder):
    """A start-up reach as bench/core_nodesets.inc writes it: vreg 0.96 to 1.20 V, vref 0.183 to 0.208 V."""
    write(folder / "core_reach", ["code", "temp", "supply", *measure.REACH_COLUMNS],
          [(0, 0, 1.5, 0.208, 0.96, 0, 0), (31, 70, 3.3, 0.183, 1.20, 0, 0)])


def core_tc_points(folder, vreg=1.04):
    """Code 16's transient operating points, 0.1 mV apart between the solver settings and 0.3 mV with the wells."""
    for point, vref in (("coarse", 0.2), ("fine", 0.2001), ("hot", 0.1953), ("bare", 0.195)):
        write(folder / f"core_tc_{point}", ["v(vref)", "v(xcore.vreg)"], [(vref, vreg)])


@pytest.mark.parametrize("flat", [7, 20])
def test_core_tc_picks_the_flattest_code(tmp_path, flat):
    core_reach(tmp_path)
    core_tc_points(tmp_path)
    for code in range(32):
        slope = (code - flat) * 2e-6
        write(tmp_path / f"core_tc_{code}", ["temp-sweep", "v(vref)", "v(xcore.vreg)"],
              [(t, 0.2 + slope * (t - 27), 1.04) for t in temps()])
    figures = post.core_tc(str(tmp_path))
    assert figures["branch_ok"] == 1
    assert figures["solver_shift_mv"] == pytest.approx(0.1)
    assert figures["well_shift_mv"] == pytest.approx(0.3)
    assert figures["best_code"] == flat
    assert figures["tc_best_ppm"] == pytest.approx(0.0, abs=1e-9)
    slope = (16 - flat) * 2e-6
    # code 16 spans |slope| x 70 C around a mean of 0.2 V + slope x (35 - 27) C
    assert figures["tc_untrimmed_ppm"] == pytest.approx(abs(slope) / (0.2 + slope * 8) * 1e6, rel=1e-6)
    assert figures["vref_mv"] == pytest.approx(200.0)


def test_core_tc_needs_every_code(tmp_path):
    core_reach(tmp_path)
    core_tc_points(tmp_path)
    for code in range(31):
        write(tmp_path / f"core_tc_{code}", ["temp-sweep", "v(vref)", "v(xcore.vreg)"], [(t, 0.2, 1.04) for t in temps()])
    with pytest.raises(measure.MeasureError):
        post.core_tc(str(tmp_path))


@pytest.mark.parametrize("point", ["core_tc_0", "core_tc_31", "core_tc_fine"])
def test_core_tc_prints_no_figure_off_the_branch(tmp_path, point):
    core_reach(tmp_path)
    core_tc_points(tmp_path)
    for code in range(32):
        write(tmp_path / f"core_tc_{code}", ["temp-sweep", "v(vref)", "v(xcore.vreg)"], [(t, 0.2, 1.04) for t in temps()])
    # the second state: vreg 1.47 V, vref 0.545 V
    write(tmp_path / point, ["temp-sweep", "v(vref)", "v(xcore.vreg)"], [(t, 0.545, 1.47) for t in temps()])
    assert post.core_tc(str(tmp_path)) == {"branch_ok": 0}


def test_core_tc_fails_without_the_reach(tmp_path):
    core_tc_points(tmp_path)
    for code in range(32):
        write(tmp_path / f"core_tc_{code}", ["temp-sweep", "v(vref)", "v(xcore.vreg)"], [(t, 0.2, 1.04) for t in temps()])
    with pytest.raises(measure.MeasureError):
        post.core_tc(str(tmp_path))


@pytest.mark.parametrize("steep", [4, 29])
def test_core_ls_picks_the_steepest_code(tmp_path, steep):
    supplies = [1.5 + 0.1 * index for index in range(19)]
    core_reach(tmp_path)
    for code in range(32):
        slope = 2e-3 if code == steep else 1e-4
        write(tmp_path / f"core_ls_{code}", ["v-sweep", "v(vref)", "v(xcore.vreg)"],
              [(v, 0.2 + slope * (v - 1.5), 1.04) for v in supplies])
    figures = post.core_ls(str(tmp_path))
    assert figures["branch_ok"] == 1
    assert figures["ls_worst_code"] == steep
    assert figures["ls_pct_per_v"] == pytest.approx(3.6e-3 / (0.2018 * 1.8) * 100, rel=1e-6)


def test_core_ls_prints_no_figure_below_the_branch(tmp_path):
    core_reach(tmp_path)
    supplies = [1.5 + 0.1 * index for index in range(19)]
    for code in range(32):
        # code 9 falls to the loop's zero-current state at the lowest supply
        write(tmp_path / f"core_ls_{code}", ["v-sweep", "v(vref)", "v(xcore.vreg)"],
              [(v, 0.0 if (code == 9 and v < 1.55) else 0.2, 1.04) for v in supplies])
    assert post.core_ls(str(tmp_path)) == {"branch_ok": 0}


@pytest.mark.parametrize("slow", [0, 31])
def test_core_startup_reports_the_slowest_code(tmp_path, slow):
    times = [0.001 * index for index in range(801)]
    for code in post.STARTUP_CODES:
        tau = 0.05 if code == slow else 0.01
        write(tmp_path / f"core_startup_{code}", ["time", "v(vref)"], [(t, 0.2 * (1 - math.exp(-t / tau))) for t in times])
        (tmp_path / f"core_startup_final_{code}").write_text("0.2\n")
    figures = post.core_startup(str(tmp_path))
    assert figures["settle_slowest_code"] == slow
    assert figures["settle_s"] == pytest.approx(0.05 * math.log(200), rel=1e-2)


def test_core_startup_fails_without_its_final_value(tmp_path):
    for code in post.STARTUP_CODES:
        write(tmp_path / f"core_startup_{code}", ["time", "v(vref)"], [(0.0, 0.0), (0.5, 0.2)])
    with pytest.raises(OSError):
        post.core_startup(str(tmp_path))


@pytest.mark.parametrize("falling", [True, False])
def test_device_step_extrapolates_to_zero_kelvin(tmp_path, falling):
    rows = []
    for t in temps():
        kelvin = t + 273.15
        low = 0.087 - 1e-4 * t if falling else 0.080 + 1e-4 * t
        rows.append((t, 0.150 + 50e-6 * kelvin, 0.060 - 20e-6 * kelvin, low))
    write(tmp_path / "device_step", ["temp-sweep", "v(vpair)", "v(vstack)", "v(vlow)"], rows)
    figures = post.device_step(str(tmp_path))
    assert figures["step_mv"] == pytest.approx(150.0)
    assert figures["step_slope_uv_per_k"] == pytest.approx(50.0)
    assert figures["stack_step_mv"] == pytest.approx(60.0)
    assert figures["stack_step_slope_uv_per_k"] == pytest.approx(-20.0)
    assert figures["stack_low_vsd_min_mv"] == pytest.approx(80.0)


def test_device_step_fails_without_the_stack(tmp_path):
    write(tmp_path / "device_step", ["temp-sweep", "v(vpair)"], [(t, 0.1) for t in temps()])
    with pytest.raises(ValueError):
        post.device_step(str(tmp_path))


def bias_record(path, taus):
    rows, step = [], 10e-9
    edges = [(2e-6, 12e-6), (22e-6, 32e-6)]
    for index in range(3200):
        t = index * step
        enable, current = 0.0, 0.0
        for (rise, fall), tau in zip(edges, taus):
            if rise <= t < fall:
                enable = 1.8
                current = 200e-9 * (1 - math.exp(-(t - rise) / tau))
        rows.append((t, enable, current))
    # edges of 10 ns
    write(path, ["time", "v(en)", "i(vibias)"], rows)


def ramp_record(path, ramp, tau, delay=0.5e-6, rows_per_us=100):
    # the supply is up at ramp; the current starts delay later
    rows = []
    for index in range(int((ramp + 20e-6) * 1e6 * rows_per_us) + 1):
        t = index / (rows_per_us * 1e6)
        supply = 1.8 * min(t / ramp, 1.0)
        current = 200e-9 * (1 - math.exp(-(t - ramp - delay) / tau)) if t > ramp + delay else 0.0
        rows.append((t, supply, current))
    write(path, ["time", "v(vdda)", "i(vibias)"], rows)


def start_records(folder, enable_taus=(0.3e-6, 0.3e-6), ramp_taus=(0.3e-6, 0.3e-6)):
    bias_record(folder / "bias_start.dat", enable_taus)
    ramp_record(folder / "bias_start_ramp_1u", 1e-6, ramp_taus[0])
    ramp_record(folder / "bias_start_ramp_1m", 1e-3, ramp_taus[1], rows_per_us=10)
    shutil.copy(os.path.join(CASES, "bias_start_own_clean.dat"), folder / "bias_start_own.dat")


@pytest.mark.parametrize("taus,worst", [((1e-6, 0.3e-6), 1), ((0.3e-6, 1e-6), 2)])
def test_bias_start_takes_the_slower_enable(tmp_path, taus, worst):
    start_records(tmp_path, enable_taus=taus)
    figures = post.bias_start(str(tmp_path))
    assert figures["start_worst_enable"] == worst
    assert figures["start_us"] == pytest.approx(math.log(20), rel=2e-2)


@pytest.mark.parametrize("dead", [0, 1])
def test_bias_start_fails_when_an_enable_does_not_start(tmp_path, dead):
    start_records(tmp_path)
    path = tmp_path / "bias_start.dat"
    lines = path.read_text().splitlines()
    edges = [(2e-6, 12e-6), (22e-6, 32e-6)]
    rise, fall = edges[dead]
    rows = []
    for line in lines[1:]:
        t, enable, current = (float(word) for word in line.split())
        if rise <= t < fall:
            current = 4e-14 * (1 - math.exp(-(t - rise) / 0.3e-6))
        rows.append((t, enable, current))
    write(path, ["time", "v(en)", "i(vibias)"], rows)
    with pytest.raises(ValueError, match="did not start"):
        post.bias_start(str(tmp_path))


def test_bias_start_needs_two_enables(tmp_path):
    start_records(tmp_path)
    rows = [(index * 1e-7, 1.8 if index > 10 else 0.0, 1e-7) for index in range(100)]
    write(tmp_path / "bias_start.dat", ["time", "v(en)", "i(vibias)"], rows)
    with pytest.raises(measure.MeasureError):
        post.bias_start(str(tmp_path))


@pytest.mark.parametrize("taus,worst", [((1e-6, 0.3e-6), 1), ((0.3e-6, 1e-6), 1000)])
def test_bias_start_takes_the_slower_ramp(tmp_path, taus, worst):
    start_records(tmp_path, ramp_taus=taus)
    figures = post.bias_start(str(tmp_path))
    assert figures["ramp_start_worst_ramp_us"] == worst
    # counted from the end of the ramp: 0.5 us of delay and 1 us x ln 20
    assert figures["ramp_start_us"] == pytest.approx(0.5 + math.log(20), rel=2e-2)


def test_bias_start_is_zero_when_the_current_follows_the_ramp(tmp_path):
    start_records(tmp_path)
    for name, ramp in post.RAMPS.items():
        times = [ramp * 1e-6 * index / 100 for index in range(101)] + [ramp * 1e-6 + 1e-6 * index for index in range(1, 21)]
        rows = [(t, 1.8 * min(t / (ramp * 1e-6), 1.0), 200e-9 * min(t / (ramp * 1e-6), 1.0)) for t in times]
        write(tmp_path / name, ["time", "v(vdda)", "i(vibias)"], rows)
    assert post.bias_start(str(tmp_path))["ramp_start_us"] == 0.0


def test_bias_start_fails_when_a_ramp_never_starts(tmp_path):
    start_records(tmp_path)
    rows = [(index * 1e-8, 1.8 * min(index / 100, 1.0), 1e-12) for index in range(2101)]
    write(tmp_path / "bias_start_ramp_1u", ["time", "v(vdda)", "i(vibias)"], rows)
    with pytest.raises(measure.MeasureError, match="not within 5%"):
        post.bias_start(str(tmp_path))


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_bias_start_fails_on_a_bad_ramp_record(tmp_path, damage):
    start_records(tmp_path)
    path = tmp_path / "bias_start_ramp_1m"
    if damage == "missing":
        path.unlink()
    else:
        path.write_text(path.read_text()[:5000] + "1.0e-03 1.8\n")
    with pytest.raises(measure.MeasureError):
        post.bias_start(str(tmp_path))
    assert post.main(["post", "bias_start", str(tmp_path)]) == 1


# three wakes: enable high from 5 to 40 us, 42 to 48 us (dropped during its count) and 53 to 80 us;
# the buffer starts 2 us after each rise and vout rises to vref + 1 mV, with a bump where asked
WAKES = ((5e-6, 40e-6), (42e-6, 48e-6), (53e-6, 80e-6))
BUMP_DELAYS = (15e-6, 1.5e-6, 15e-6)


def wake_record(path, kick, tau, ready_at, floor_ready_at=75e-6, bumps=(0.0, 0.0, 0.0), enables=WAKES):
    rows = []
    for index in range(8001):
        t = index * 10e-9
        span = next((number for number, (rise, fall) in enumerate(enables) if rise <= t < fall), None)
        enable = 0.0 if span is None else 1.2
        vref = 0.2 + (0.0 if span is None else kick)
        vout = 0.0
        if span is not None and t >= enables[span][0] + 2e-6:
            start = enables[span][0] + 2e-6
            vout = (vref + 0.001) * (1 - math.exp(-(t - start) / tau))
            vout += bumps[span] * math.exp(-(((t - start - BUMP_DELAYS[span]) / 0.2e-6) ** 2))
        ready = 1.2 if (span == 0 and t >= ready_at) or (span == 2 and t >= floor_ready_at) else 0.0
        rows.append((t, vout, vref, ready, enable))
    write(path, ["time", "v(vout)", "vref", "v(ready)", "v(enable)"], rows)


def test_wake_figures(tmp_path):
    wake_record(tmp_path / "wake.dat", 0.0004, 1e-6, 30.2e-6)
    figures = post.wake(str(tmp_path))
    # final is vout(late) - vref(late) + vref before enable: 201 mV, kick included as error
    assert figures["vout_mv"] == pytest.approx(201.0, abs=1e-3)
    assert figures["vref_kick_mv"] == pytest.approx(0.4, abs=1e-6)
    assert figures["settle_error_mv"] == pytest.approx(0.4, abs=1e-3)
    settle = 2e-6 + 1e-6 * math.log(0.2014 / 0.0014)
    assert figures["settle_us"] == pytest.approx(settle * 1e6, rel=1e-2)
    assert figures["ready_margin_us"] == pytest.approx(25.2 - settle * 1e6, rel=1e-2)
    assert figures["floor_margin_us"] == pytest.approx(22.0 - settle * 1e6, rel=1e-2)
    assert figures["floor_ready_us"] == pytest.approx(22.0, rel=1e-3)
    # settled 6.97 us after a rise whose default count of 25 ends 25.2 us after it
    assert figures["settled_count"] == 7
    assert figures["overshoot_mv"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("bumps,worst", [((0.005, 0.0, 0.002), 1), ((0.002, 0.0, 0.005), 3)])
def test_wake_takes_the_largest_overshoot(tmp_path, bumps, worst):
    wake_record(tmp_path / "wake.dat", 0.0, 1e-6, 35e-6, bumps=bumps)
    figures = post.wake(str(tmp_path))
    assert figures["overshoot_mv"] == pytest.approx(5.0, abs=1e-3)
    assert figures["overshoot_worst_wake"] == worst


def test_wake_judges_the_dropped_wake_against_the_next_final(tmp_path):
    # 1.5 us into the dropped wake vout is 44.8 mV short of final, so a 60 mV bump passes it by 15.2 mV
    wake_record(tmp_path / "wake.dat", 0.0, 1e-6, 35e-6, bumps=(0.0, 0.060, 0.0))
    figures = post.wake(str(tmp_path))
    assert figures["overshoot_worst_wake"] == 2
    assert figures["overshoot_mv"] == pytest.approx(60.0 - 201.0 * math.exp(-1.5), abs=0.5)


def test_wake_ready_before_settling_is_negative(tmp_path):
    wake_record(tmp_path / "wake.dat", 0.0, 3e-6, 10e-6, floor_ready_at=58e-6)
    figures = post.wake(str(tmp_path))
    assert figures["ready_margin_us"] < 0
    assert figures["floor_margin_us"] < 0


@pytest.mark.parametrize("case", ["two enables", "no floor ready", "garbled"])
def test_wake_fails_on_a_broken_record(tmp_path, case):
    path = tmp_path / "wake.dat"
    if case == "two enables":
        wake_record(path, 0.0, 1e-6, 35e-6, enables=WAKES[:2])
    elif case == "no floor ready":
        wake_record(path, 0.0, 1e-6, 35e-6, floor_ready_at=90e-6)
    else:
        wake_record(path, 0.0, 1e-6, 35e-6)
        path.write_text(path.read_text().replace("e-05", "e-O5", 1))
    with pytest.raises(measure.MeasureError):
        post.wake(str(tmp_path))


def buffer_wake_record(path, tau, bumps=(0.0, 0.0, 0.0), enables=WAKES):
    """The buffer alone: vout rises to 200 mV from 2 us after each bias enable, with a bump where asked."""
    rows = []
    for index in range(8001):
        t = index * 10e-9
        span = next((number for number, (rise, fall) in enumerate(enables) if rise <= t < fall), None)
        vout = 0.0
        if span is not None and t >= enables[span][0] + 2e-6:
            start = enables[span][0] + 2e-6
            vout = 0.2 * (1 - math.exp(-(t - start) / tau))
            vout += bumps[span] * math.exp(-(((t - start - BUMP_DELAYS[span]) / 0.2e-6) ** 2))
        rows.append((t, vout, 0.0 if span is None else 1.8))
    write(path, ["time", "v(vout)", "v(en_bias_d)"], rows)


def test_buffer_wake_figures(tmp_path):
    buffer_wake_record(tmp_path / "buffer_wake.dat", 1e-6)
    figures = post.buffer_wake(str(tmp_path))
    # within 1 mV of 200 mV once exp(-t / tau) falls to 1/200, 2 us after the enable
    assert figures["settle_us"] == pytest.approx(2.0 + math.log(200.0), rel=1e-2)
    assert figures["overshoot_mv"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("bumps,worst", [((0.004, 0.0, 0.001), 1), ((0.001, 0.0, 0.004), 3)])
def test_buffer_wake_takes_the_largest_overshoot(tmp_path, bumps, worst):
    buffer_wake_record(tmp_path / "buffer_wake.dat", 1e-6, bumps=bumps)
    figures = post.buffer_wake(str(tmp_path))
    assert figures["overshoot_mv"] == pytest.approx(4.0, abs=1e-3)
    assert figures["overshoot_worst_wake"] == worst


@pytest.mark.parametrize("taus,slowest", [((2e-6, 1e-6), 1), ((1e-6, 2e-6), 3)])
def test_buffer_wake_takes_the_slower_settling(tmp_path, taus, slowest):
    # the first wake with one time constant, the other two with the second
    rows_first, rows_rest = tmp_path / "first", tmp_path / "rest"
    rows_first.mkdir()
    rows_rest.mkdir()
    buffer_wake_record(rows_first / "buffer_wake.dat", taus[0])
    buffer_wake_record(rows_rest / "buffer_wake.dat", taus[1])
    first = (rows_first / "buffer_wake.dat").read_text().splitlines()
    rest = (rows_rest / "buffer_wake.dat").read_text().splitlines()
    # rows up to 41 us are the first wake's (row 0 is the header, one row each 10 ns)
    merged = first[:4101] + rest[4101:]
    (tmp_path / "buffer_wake.dat").write_text("\n".join(merged) + "\n")
    figures = post.buffer_wake(str(tmp_path))
    assert figures["settle_slowest_wake"] == slowest
    assert figures["settle_us"] == pytest.approx(2.0 + 2.0 * math.log(200.0), rel=1e-2)


@pytest.mark.parametrize("case", ["two enables", "garbled", "missing"])
def test_buffer_wake_fails_on_a_broken_record(tmp_path, case):
    path = tmp_path / "buffer_wake.dat"
    if case == "two enables":
        buffer_wake_record(path, 1e-6, enables=WAKES[:2])
    elif case == "garbled":
        buffer_wake_record(path, 1e-6)
        path.write_text(path.read_text().replace("e-05", "e-O5", 1))
    with pytest.raises((measure.MeasureError, OSError)):
        post.buffer_wake(str(tmp_path))


def test_main_fails_on_a_missing_record(tmp_path, capsys):
    assert post.main(["post", "wake", str(tmp_path)]) == 1
    assert post.main(["post", "nosuchbench", str(tmp_path)]) == 2


def levelshift_record(path, rise_ns, fall_ns, idd_high, idd_low, names=("v(in)", "v(out)", "v(vddd)", "v(vdda)", "i(vdda)")):
    # 1 ns steps: each edge is a step, so input and output cross half supply at the same point of a step
    rows = []
    for index in range(6001):
        t = index * 1e-9
        high = 1000 <= index < 3000
        out_high = 1000 + rise_ns <= index < 3000 + fall_ns
        rows.append((t, 1.2 if high else 0.0, 3.3 if out_high else 0.0, 1.2, 3.3, -(idd_high if high else idd_low)))
    write(path, ["time", *names], rows)
    no_vddd_records(os.path.dirname(path), (1e-9, 2e-9, 3e-9), 0.3e-6, 0.5e-6, 70e-6)


def no_vddd_records(folder, offs, bias_off_s, buf_off_s, slow_off_s, enabled=True):
    """Off outputs at 1.5, 1.8 and 3.3 V; vddd gone at 10.1 us, each enable falling in 10 ns at
    its given delay after that; the slow ramp of vddd from 1.08 V at 20 us to 0 at 120 us."""
    write(os.path.join(folder, "levelshift_off.dat"), ["vdda", "v(off15)", "v(off18)", "v(off33)"], [(1.5, *offs)])
    vdda, gone = 3.3, 10.1e-6

    def enable(t, off_at):
        if not enabled and t < gone:
            return 0.0
        return vdda if t < off_at else max(0.0, vdda * (1 - (t - off_at) / 10e-9))

    # 0.1 us steps, and 1 ns steps through each enable's fall so that its 10 % crossing is resolved
    times = sorted({round(index * 0.1e-6, 12) for index in range(1301)} | {round(gone + index * 1e-9, 12) for index in range(1001)})
    rows = []
    for t in times:
        drop = 1.08 if t <= 10e-6 else max(0.0, 1.08 * (1 - (t - 10e-6) / 0.1e-6))
        slow = 1.08 if t <= 20e-6 else max(0.0, 1.08 * (1 - (t - 20e-6) / 100e-6))
        rows.append((t, vdda, drop, enable(t, gone + bias_off_s), enable(t, gone + buf_off_s), slow,
                     vdda if t < slow_off_s else 0.0))
    write(os.path.join(folder, "levelshift_drop.dat"),
          ["time", "v(vdda_drop)", "v(vddd_drop)", "v(drop_bias)", "v(drop_buf)", "v(vddd_slow)", "v(out_slow)"], rows)


@pytest.mark.parametrize("rise_ns,fall_ns", [(5, 9), (9, 5)])
def test_levelshift_takes_the_slower_edge(tmp_path, rise_ns, fall_ns):
    levelshift_record(tmp_path / "levelshift.dat", rise_ns, fall_ns, 16e-12, 37e-12)
    assert post.levelshift(str(tmp_path))["flip_ns"] == pytest.approx(9.0, rel=1e-6)


@pytest.mark.parametrize("idd_high,idd_low", [(16e-12, 37e-12), (37e-12, 16e-12)])
def test_levelshift_takes_the_larger_static_current(tmp_path, idd_high, idd_low):
    levelshift_record(tmp_path / "levelshift.dat", 5, 9, idd_high, idd_low)
    assert post.levelshift(str(tmp_path))["idd_static_pa"] == pytest.approx(37.0, rel=1e-6)


def test_levelshift_fails_without_the_supply_columns(tmp_path):
    levelshift_record(tmp_path / "levelshift.dat", 5, 9, 16e-12, 37e-12, names=("v(in)", "v(out)", "v(a)", "v(b)", "i(vdda)"))
    with pytest.raises(measure.MeasureError):
        post.levelshift(str(tmp_path))


def test_levelshift_fails_when_the_output_never_falls(tmp_path):
    levelshift_record(tmp_path / "levelshift.dat", 5, 4000, 16e-12, 37e-12)
    with pytest.raises(measure.MeasureError):
        post.levelshift(str(tmp_path))


@pytest.mark.parametrize("offs", [(0.02, 0.05, 0.01), (0.05, 0.01, 0.02)])
def test_levelshift_takes_the_highest_output_without_vddd(tmp_path, offs):
    levelshift_record(tmp_path / "levelshift.dat", 5, 9, 16e-12, 37e-12)
    no_vddd_records(str(tmp_path), offs, 0.3e-6, 0.5e-6, 70e-6)
    assert post.levelshift(str(tmp_path))["off_no_vddd_v"] == pytest.approx(0.05, rel=1e-9)


@pytest.mark.parametrize("bias_off,buf_off", [(0.3e-6, 0.8e-6), (0.8e-6, 0.3e-6)])
def test_levelshift_drop_off_waits_for_the_later_enable(tmp_path, bias_off, buf_off):
    levelshift_record(tmp_path / "levelshift.dat", 5, 9, 16e-12, 37e-12)
    no_vddd_records(str(tmp_path), (0, 0, 0), bias_off, buf_off, 70e-6)
    # the later enable passes 10 % of vdda 9 ns into its 10 ns fall
    assert post.levelshift(str(tmp_path))["drop_off_us"] == pytest.approx(0.809, abs=1e-4)


def test_levelshift_dropout_is_vddd_where_the_enable_falls(tmp_path):
    levelshift_record(tmp_path / "levelshift.dat", 5, 9, 16e-12, 37e-12)
    # vddd 1.08 V x (120 - 70) / 100 at the fall
    figures = post.levelshift(str(tmp_path))
    assert figures["dropout_v"] == pytest.approx(0.54, abs=0.011)


@pytest.mark.parametrize("buf_off,slow_off", [(1.0, 70e-6), (0.5e-6, 1.0)])
def test_levelshift_leaves_out_the_drop_off_of_a_shifter_that_stays_on(tmp_path, buf_off, slow_off):
    levelshift_record(tmp_path / "levelshift.dat", 5, 9, 16e-12, 37e-12)
    no_vddd_records(str(tmp_path), (1.5, 1.8, 3.3), 0.3e-6, buf_off, slow_off)
    figures = post.levelshift(str(tmp_path))
    assert figures["off_no_vddd_v"] == pytest.approx(3.3)
    assert "drop_off_us" not in figures and "dropout_v" not in figures


@pytest.mark.parametrize("case", ["not enabled", "missing", "missing drop"])
def test_levelshift_fails_without_a_drop_off(tmp_path, case):
    levelshift_record(tmp_path / "levelshift.dat", 5, 9, 16e-12, 37e-12)
    if case == "not enabled":
        no_vddd_records(str(tmp_path), (0, 0, 0), 0.3e-6, 0.5e-6, 70e-6, enabled=False)
    elif case == "missing":
        os.remove(tmp_path / "levelshift_off.dat")
    else:
        os.remove(tmp_path / "levelshift_drop.dat")
    with pytest.raises(measure.MeasureError):
        post.levelshift(str(tmp_path))


def vout_records(folder, out_flat, ref_flat):
    # VOUT sits 1 mV + 0.1 mV a code above VREF at 27 C; each flattest code keeps a known slope
    for code in range(32):
        ref_slope = (abs(code - ref_flat) + 1) * 1e-6
        out_slope = (abs(code - out_flat) + 2) * 1e-6
        offset = 1e-3 + code * 1e-4
        rows = [(t, 0.2 + ref_slope * (t - 27), 0.2 + offset + out_slope * (t - 27)) for t in temps()]
        # the bench sweeps from 70 C down
        write(folder / f"vout_tc_{code}", ["temp-sweep", "v(vref)", "v(vout)"], rows[::-1])


@pytest.mark.parametrize("out_flat,ref_flat", [(7, 20), (20, 7)])
def test_vout_tc_picks_each_best_code(tmp_path, out_flat, ref_flat):
    vout_records(tmp_path, out_flat, ref_flat)
    figures = post.vout_tc(str(tmp_path))
    assert figures["vout_best_code"] == out_flat
    assert figures["vref_best_code"] == ref_flat
    offset = 1e-3 + out_flat * 1e-4
    # 2 uV/C over the span around a mean of VOUT at 35 C
    assert figures["vout_tc_ppm"] == pytest.approx(2e-6 / (0.2 + offset + 2e-6 * 8) * 1e6, rel=1e-6)
    assert figures["vref_tc_ppm"] == pytest.approx(1e-6 / (0.2 + 1e-6 * 8) * 1e6, rel=1e-6)
    assert figures["offset_mv"] == pytest.approx(offset * 1e3, abs=1e-6)


def test_vout_tc_needs_every_code(tmp_path):
    vout_records(tmp_path, 7, 20)
    (tmp_path / "vout_tc_31").unlink()
    with pytest.raises(measure.MeasureError):
        post.vout_tc(str(tmp_path))
    assert post.main(["post", "vout_tc", str(tmp_path)]) == 1


def test_vout_tc_fails_on_a_garbled_record(tmp_path):
    vout_records(tmp_path, 7, 20)
    path = tmp_path / "vout_tc_12"
    path.write_text(path.read_text().replace("e-01", "e-0l", 1))
    with pytest.raises(measure.MeasureError):
        post.vout_tc(str(tmp_path))


def test_vout_tc_fails_on_a_sweep_that_stopped(tmp_path):
    vout_records(tmp_path, 7, 20)
    write(tmp_path / "vout_tc_3", ["temp-sweep", "v(vref)", "v(vout)"], [(t, 0.2, 0.2) for t in (70.0, 65.0, 60.0)])
    with pytest.raises(measure.MeasureError, match="5 C steps"):
        post.vout_tc(str(tmp_path))


def test_vout_tc_fails_when_the_buffer_is_not_running(tmp_path):
    vout_records(tmp_path, 7, 20)
    rows = [(t, 0.2, 0.2 if t < 50 else 0.01) for t in temps()]
    write(tmp_path / "vout_tc_5", ["temp-sweep", "v(vref)", "v(vout)"], rows)
    with pytest.raises(measure.MeasureError, match="not running"):
        post.vout_tc(str(tmp_path))


# the clean own-start case: enable crosses half supply at 2.005 us, a -300 nA pulse on its edge,
# a peak of 284 nA (1.42 times 200 nA) at 2.3 us, and the last exit from 200 +- 10 nA at 3.9 us
OWN_CLEAN = os.path.join(CASES, "bias_start_own_clean.dat")


def test_own_start_is_the_last_exit_from_the_band(tmp_path):
    own = post._own_start(OWN_CLEAN)
    assert own["start"] == pytest.approx(1.895e-6, abs=1e-9)
    assert own["final"] == pytest.approx(200e-9)
    assert own["peak"] / own["final"] == pytest.approx(1.42, abs=1e-6)


def test_bias_start_prints_the_own_start(tmp_path):
    start_records(tmp_path)
    figures = post.bias_start(str(tmp_path))
    assert figures["own_start_us"] == pytest.approx(1.895, abs=1e-3)
    assert figures["own_margin_us"] == pytest.approx(3.0 - 1.895, abs=1e-3)
    assert figures["own_peak_ratio"] == pytest.approx(1.42, abs=1e-6)
    assert figures["own_ua"] == pytest.approx(0.2, abs=1e-9)


def own_record(path, peaks, final=200e-9, end=22e-6, enables=((2e-6, None),)):
    """Enable edges of 10 ns; the current rises and passes through one bump per peak, 1 us apart from 1 us on."""
    rows = []
    for index in range(int(end / 10e-9) + 1):
        t = index * 10e-9
        high = any(rise <= t and (fall is None or t < fall) for rise, fall in enables)
        current = 0.0
        if t >= enables[0][0]:
            current = final * (1 - math.exp(-(t - enables[0][0]) / 0.1e-6))
            for number, peak in enumerate(peaks):
                current += final * (peak - 1) * math.exp(-(((t - enables[0][0] - 1e-6 - number * 1e-6) / 0.1e-6) ** 2))
        rows.append((t, 1.8 if high else 0.0, current))
    write(path, ["time", "v(en)", "i(vibias)"], rows)


@pytest.mark.parametrize("peaks", [(1.42, 1.2), (1.2, 1.42)])
def test_own_start_takes_the_higher_peak(tmp_path, peaks):
    own_record(tmp_path / "own.dat", peaks)
    own = post._own_start(str(tmp_path / "own.dat"))
    assert own["peak"] / own["final"] == pytest.approx(1.42, abs=2e-3)


@pytest.mark.parametrize("peaks", [(1.42, 1.2), (1.2, 1.42)])
def test_own_start_is_timed_from_the_enable(tmp_path, peaks):
    # Both bumps leave the band, the later one 2 us after the enable. It falls back to 5 % above
    # final where (peak - 1) exp(-x^2) = 0.05, so the larger bump first gives the earlier time.
    own_record(tmp_path / "own.dat", peaks)
    own = post._own_start(str(tmp_path / "own.dat"))
    later = peaks[1] - 1
    assert own["start"] == pytest.approx(2e-6 + 0.1e-6 * math.sqrt(math.log(later / 0.05)), abs=15e-9)


@pytest.mark.parametrize("case", ["missing", "garbled", "two enables", "still moving", "dead"])
def test_bias_start_fails_on_a_bad_own_record(tmp_path, case):
    start_records(tmp_path)
    path = tmp_path / "bias_start_own.dat"
    if case == "missing":
        path.unlink()
    elif case == "garbled":
        path.write_text(path.read_text().replace("2.840000e-07", "2.84OOOOe-07"))
    elif case == "two enables":
        own_record(path, (1.42,), enables=((2e-6, 12e-6), (14e-6, None)))
    elif case == "still moving":
        own_record(path, (1.42,), end=2.6e-6)
    else:
        own_record(path, (1.42,), final=1e-13)
    with pytest.raises(measure.MeasureError):
        post.bias_start(str(tmp_path))
    assert post.main(["post", "bias_start", str(tmp_path)]) == 1


# The clean load-step case: the load's edges cross 0.5 uA at 40.005 and 50.005 us. The output
# droops from 200 to 180 mV and is back within 1 mV at 43.805 us, holds 199.6 mV under the load,
# then rises to 215 mV and is back within 1 mV at 53.505 us.
LOAD_CLEAN = os.path.join(CASES, "load_step_clean.dat")


def test_load_step_figures(tmp_path):
    shutil.copy(LOAD_CLEAN, tmp_path / "load_step.dat")
    figures = post.load_step(str(tmp_path))
    assert figures["droop_mv"] == pytest.approx(20.0, abs=1e-6)
    assert figures["settle_us"] == pytest.approx(3.8, abs=1e-6)
    assert figures["release_overshoot_mv"] == pytest.approx(15.4, abs=1e-6)
    assert figures["release_settle_us"] == pytest.approx(3.5, abs=1e-6)
    assert figures["load_shift_mv"] == pytest.approx(-0.4, abs=1e-6)


def piecewise(points, t):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    raise ValueError(f"{t} lies outside the points")


def load_record(path, vout, load=((34, 0), (40, 0), (40.01, 1e-6), (50, 1e-6), (50.01, 0), (62, 0)), ready=1.2):
    """vout in mV and the load in A, both given as corners in us, with a point each microsecond."""
    times = sorted({t for t, _ in vout} | {t for t, _ in load} | set(range(34, 63)))
    rows = [(t * 1e-6, piecewise(vout, t) * 1e-3, ready, piecewise(load, t)) for t in times]
    write(path, ["time", "v(vout)", "v(ready)", "i(vload)"], rows)


@pytest.mark.parametrize("troughs", [(180, 188), (188, 180)])
def test_load_step_takes_the_deeper_trough(tmp_path, troughs):
    vout = [(34, 200), (40, 200), (40.5, troughs[0]), (41, 195), (41.5, troughs[1]), (44, 200), (50, 200), (50.5, 210), (54, 200), (62, 200)]
    load_record(tmp_path / "load_step.dat", vout)
    figures = post.load_step(str(tmp_path))
    assert figures["droop_mv"] == pytest.approx(20.0, abs=1e-6)
    # timed to the last exit, on the rise from the second trough, from the load's edge at 40.005 us
    back = 41.5 + 2.5 * (199 - troughs[1]) / (200 - troughs[1])
    assert figures["settle_us"] == pytest.approx(back - 40.005, abs=1e-6)


@pytest.mark.parametrize("peaks", [(215, 208), (208, 215)])
def test_load_step_takes_the_higher_release_peak(tmp_path, peaks):
    vout = [(34, 200), (40, 200), (40.5, 190), (44, 200), (50, 200), (50.5, peaks[0]), (51, 205), (51.5, peaks[1]), (54, 200), (62, 200)]
    load_record(tmp_path / "load_step.dat", vout)
    figures = post.load_step(str(tmp_path))
    assert figures["release_overshoot_mv"] == pytest.approx(15.0, abs=1e-6)
    assert figures["droop_mv"] == pytest.approx(10.0, abs=1e-6)
    back = 51.5 + 2.5 * (peaks[1] - 201) / (peaks[1] - 200)
    assert figures["release_settle_us"] == pytest.approx(back - 50.005, abs=1e-6)


@pytest.mark.parametrize("case", ["missing", "garbled", "ready low", "unsettled", "no load", "never back"])
def test_load_step_fails_on_a_bad_record(tmp_path, case):
    path = tmp_path / "load_step.dat"
    clean = [(34, 200), (40, 200), (40.5, 180), (44, 200), (50, 200), (50.5, 215), (54, 200), (62, 200)]
    if case == "garbled":
        shutil.copy(os.path.join(CASES, "load_step_garbled.dat"), path)
    elif case == "ready low":
        load_record(path, clean, ready=0.0)
    elif case == "unsettled":
        load_record(path, [(34, 195), *clean[1:]])
    elif case == "no load":
        load_record(path, clean, load=((34, 0), (62, 0)))
    elif case == "never back":
        load_record(path, clean[:2] + [(40.5, 180), (62, 190)])
    with pytest.raises(measure.MeasureError):
        post.load_step(str(tmp_path))
    assert post.main(["post", "load_step", str(tmp_path)]) == 1
