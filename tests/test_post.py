import math

import pytest

from elkora import measure, post


def write(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def temps():
    return [5.0 * index for index in range(15)]


@pytest.mark.parametrize("flat", [7, 20])
def test_core_tc_picks_the_flattest_code(tmp_path, flat):
    for code in range(32):
        slope = (code - flat) * 2e-6
        write(tmp_path / f"core_tc_{code}", ["temp-sweep", "v(vref)"], [(t, 0.2 + slope * (t - 27)) for t in temps()])
    figures = post.core_tc(str(tmp_path))
    assert figures["best_code"] == flat
    assert figures["tc_best_ppm"] == pytest.approx(0.0, abs=1e-9)
    slope = (16 - flat) * 2e-6
    # code 16 spans |slope| x 70 C around a mean of 0.2 V + slope x (35 - 27) C
    assert figures["tc_untrimmed_ppm"] == pytest.approx(abs(slope) / (0.2 + slope * 8) * 1e6, rel=1e-6)
    assert figures["vref_mv"] == pytest.approx(200.0)


def test_core_tc_needs_every_code(tmp_path):
    for code in range(31):
        write(tmp_path / f"core_tc_{code}", ["temp-sweep", "v(vref)"], [(t, 0.2) for t in temps()])
    with pytest.raises(measure.MeasureError):
        post.core_tc(str(tmp_path))


@pytest.mark.parametrize("steep", [4, 29])
def test_core_ls_picks_the_steepest_code(tmp_path, steep):
    supplies = [1.5 + 0.1 * index for index in range(19)]
    for code in range(32):
        slope = 2e-3 if code == steep else 1e-4
        write(tmp_path / f"core_ls_{code}", ["v-sweep", "v(vref)"], [(v, 0.2 + slope * (v - 1.5)) for v in supplies])
    figures = post.core_ls(str(tmp_path))
    assert figures["ls_worst_code"] == steep
    assert figures["ls_pct_per_v"] == pytest.approx(3.6e-3 / (0.2018 * 1.8) * 100, rel=1e-6)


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


def wake_record(path, kick, tau, ready_at):
    rows = []
    for index in range(6001):
        t = index * 10e-9
        enable = 1.2 if t >= 5e-6 else 0.0
        vref = 0.2 + (kick if t >= 5e-6 else 0.0)
        vout = 0.0 if t < 7e-6 else vref + 0.001 - (vref + 0.001) * math.exp(-(t - 7e-6) / tau)
        ready = 1.2 if t >= ready_at else 0.0
        rows.append((t, vout, vref, ready, enable))
    write(path, ["time", "v(vout)", "vref", "v(ready)", "v(enable)"], rows)


def test_wake_figures(tmp_path):
    wake_record(tmp_path / "wake.dat", 0.0004, 1e-6, 35e-6)
    figures = post.wake(str(tmp_path))
    # final is vout(late) - vref(late) + vref before enable: 201 mV, kick included as error
    assert figures["vout_mv"] == pytest.approx(201.0, abs=1e-3)
    assert figures["vref_kick_mv"] == pytest.approx(0.4, abs=1e-6)
    assert figures["settle_error_mv"] == pytest.approx(0.4, abs=1e-3)
    settle = 2e-6 + 1e-6 * math.log(0.2014 / 0.0014)
    assert figures["settle_us"] == pytest.approx(settle * 1e6, rel=1e-2)
    assert figures["ready_margin_us"] == pytest.approx(30.0 - settle * 1e6, rel=1e-2)


def test_wake_ready_before_settling_is_negative(tmp_path):
    wake_record(tmp_path / "wake.dat", 0.0, 3e-6, 10e-6)
    assert post.wake(str(tmp_path))["ready_margin_us"] < 0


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
