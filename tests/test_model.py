import cmath
import math
import os
import shutil

import pytest

from elkora import measure, model

CASES = os.path.join(os.path.dirname(__file__), "cases")

# a core near the typical corner's fit
KNOWN = model.Core(
    upper=model.Stage(step=0.100, slope=-0.3e-6, exponent=0.4),
    lower=model.Stage(step=0.096, slope=-7.6e-6, exponent=0.4),
    slope_factor=1.64,
    regulator_gain=0.06,
    stage_gain=0.02,
    supply=1.8,
)


def points_of(core, codes=(0, 31), temps=(0.0, 35.0, 70.0)):
    points = []
    for code in codes:
        for temp in temps:
            points.append((temp, code, core.vref(temp, code), core.vbot(temp, code)))
    return points


def line_of(core):
    return [(supply, 1.0 + core.regulator_gain * (supply - 1.8), core.vref(27.0, 16, supply)) for supply in (1.5, 1.8, 3.3)]


def test_fingers_follow_the_binary_weights():
    assert model.fingers(0) == 86
    assert model.fingers(1) == 88
    assert model.fingers(16) == 118
    assert model.fingers(31) == 148
    with pytest.raises(measure.MeasureError):
        model.fingers(32)


def test_a_wider_lower_device_lowers_the_output():
    # more on units share I7, so vbot falls by n VT ln(148 / 86) from code 0 to 31
    drop = KNOWN.vbot(27.0, 0) - KNOWN.vbot(27.0, 31)
    lift = KNOWN.slope_factor * (model.triode_lift(KNOWN.vbot(27.0, 0), 27.0) - model.triode_lift(KNOWN.vbot(27.0, 31), 27.0))
    assert drop == pytest.approx(1.64 * model.thermal_voltage(27.0) * math.log(148 / 86) + lift, rel=1e-6)
    assert drop > 0


def test_fit_recovers_the_parameters():
    core = model.fit_core(points_of(KNOWN), line_of(KNOWN), 1.8)
    assert core.slope_factor == pytest.approx(1.64, rel=1e-6)
    assert core.lower.slope == pytest.approx(-7.6e-6, rel=1e-4)
    assert core.upper.slope == pytest.approx(-0.3e-6, rel=1e-3)
    assert core.regulator_gain == pytest.approx(0.06, rel=1e-6)
    assert core.stage_gain == pytest.approx(0.02, rel=1e-6)
    # codes and temperatures that the fit never saw
    for code in (5, 9, 22):
        for temp in (10.0, 55.0):
            assert core.vref(temp, code) == pytest.approx(KNOWN.vref(temp, code), abs=1e-9)


def test_fit_keeps_the_sign_of_the_slope():
    rising = model.Core(KNOWN.upper, model.Stage(0.096, +7.6e-6, 0.4), 1.64, 0.06, 0.02, 1.8)
    core = model.fit_core(points_of(rising), line_of(rising), 1.8)
    assert core.lower.slope == pytest.approx(+7.6e-6, rel=1e-4)


def test_fit_needs_two_codes_and_three_temperatures():
    with pytest.raises(measure.MeasureError):
        model.fit_core(points_of(KNOWN, codes=(0,)), line_of(KNOWN), 1.8)
    with pytest.raises(measure.MeasureError):
        model.fit_core(points_of(KNOWN, temps=(0.0, 70.0)), line_of(KNOWN), 1.8)


def test_fit_refuses_a_value_that_is_not_a_number():
    points = points_of(KNOWN)
    points[2] = (35.0, 0, float("nan"), 0.1)
    with pytest.raises(measure.MeasureError):
        model.fit_core(points, line_of(KNOWN), 1.8)


class TiltedStage(model.Stage):
    # drift in proportion to the distance from a flat width
    def vsg(self, temp_c, slope_factor, width_ratio=1.0):
        return self.step + self.slope * (width_ratio - self.exponent) * temp_c


@pytest.mark.parametrize("flat", [3, 27])
def test_best_code_is_the_flattest(flat):
    lower = TiltedStage(step=0.1, slope=1e-3, exponent=model.fingers(flat) / model.LOWER_FINGERS)
    core = model.Core(model.Stage(0.1, 0.0, 0.0), lower, 1.0, 0.0, 0.0, 1.8)
    core.upper = TiltedStage(step=0.1, slope=0.0, exponent=0.0)
    assert core.best_code() == flat


def test_line_sensitivity_of_the_model():
    # 0.06 x 0.02 V/V over 1.8 V on about 200 mV
    sensitivity = KNOWN.line_sensitivity_pct_per_v(16)
    mean = KNOWN.vref(27.0, 16, 2.4)
    assert sensitivity == pytest.approx(0.06 * 0.02 / mean * 100, rel=1e-6)


def test_noise_of_a_white_density():
    freqs = [0.1 * 10 ** (index / 20) for index in range(41)]
    assert model.noise_rms(freqs, [1e-6] * 41) == pytest.approx(1e-6 * math.sqrt(9.9), rel=1e-9)


def test_noise_of_a_flicker_density():
    freqs = [0.1 * 10 ** (index / 20) for index in range(41)]
    density = [math.sqrt(4e-11 / f) for f in freqs]
    assert model.noise_rms(freqs, density) == pytest.approx(math.sqrt(4e-11 * math.log(100)), rel=1e-9)


def test_noise_refuses_a_zero_density():
    with pytest.raises(measure.MeasureError):
        model.noise_rms([0.1, 1, 10], [1e-6, 0.0, 1e-6])


def two_pole_loop(unity_hz, second_pole_hz):
    # dominant pole far below: T = wu / (j w (1 + j w / wp2)), nearly
    freqs = [10 ** (index / 40) for index in range(0, 321)]
    gain, phase = [], []
    for f in freqs:
        value = (unity_hz * math.hypot(1, unity_hz / second_pole_hz)) / (1j * f * (1 + 1j * f / second_pole_hz))
        gain.append(20 * math.log10(abs(value)))
        phase.append(math.degrees(cmath.phase(value)) - (360 if cmath.phase(value) > 0 else 0))
    return freqs, gain, phase


def test_loop_figures_of_a_two_pole_loop():
    freqs, gain, phase = two_pole_loop(200e3, 200e3)
    unity, margin = model.loop_figures(freqs, gain, phase)
    assert unity == pytest.approx(200e3, rel=2e-3)
    assert margin == pytest.approx(45.0, abs=0.3)


def test_slew_rate_of_a_ramp():
    times = [index * 1e-8 for index in range(1001)]
    # flat until 2 us, then 0.5 V/us up to 0.2 V
    volts = [min(max(t - 2e-6, 0.0) * 0.5e6, 0.2) for t in times]
    assert model.slew_rate(times, volts, start=2e-6) == pytest.approx(0.5e6, rel=1e-3)


def test_slew_rate_refuses_a_falling_output():
    times = [index * 1e-8 for index in range(1001)]
    volts = [0.2 - min(t * 0.5e6, 0.2) for t in times]
    with pytest.raises(measure.MeasureError):
        model.slew_rate(times, volts, start=0.0)


def simulated_settle(buffer, step, band):
    # the two-pole follower with its slew limit, integrated in small steps
    unity = 2 * math.pi * buffer.unity_gain_hz
    pole = unity * math.tan(math.radians(buffer.phase_margin_deg))
    out, rate, time, last_out = 0.0, 0.0, 0.0, 0.0
    dt = 1e-10
    while time < 100e-6:
        wanted = unity * (step - out)
        rate += (wanted - rate) * pole * dt
        rate = max(-buffer.slew_v_per_s, min(buffer.slew_v_per_s, rate))
        out += rate * dt
        time += dt
        if abs(out - step) > band:
            last_out = time
    return last_out


@pytest.mark.parametrize("margin", [60.0, 80.0])
def test_settle_time_against_a_simulated_loop(margin):
    buffer = model.Buffer(0.0, 200e3, margin, 1e6)
    assert buffer.settle_time(0.2, 1e-3) == pytest.approx(simulated_settle(buffer, 0.2, 1e-3), rel=0.3)


def test_settle_time_when_slewing_dominates():
    # 0.01 V/us takes 20 us for 0.2 V; the linear tail is a few microseconds at 200 kHz
    buffer = model.Buffer(0.0, 200e3, 70.0, 1e4)
    settle = buffer.settle_time(0.2, 1e-3)
    assert 20e-6 < settle < 25e-6


def test_settle_time_refuses_a_loop_without_margin():
    with pytest.raises(measure.MeasureError):
        model.Buffer(0.0, 200e3, 0.0, 1e6).settle_time(0.2)


def fit_folder(path, code_31="model_fit_code_31.txt"):
    shutil.copy(os.path.join(CASES, "model_fit_code_0.txt"), path / "fit_code_0")
    if code_31:
        shutil.copy(os.path.join(CASES, code_31), path / "fit_code_31")
    shutil.copy(os.path.join(CASES, "model_fit_line.txt"), path / "fit_line")
    return str(path)


def test_read_fit_needs_every_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        model.read_fit(fit_folder(tmp_path, code_31=None))


def test_read_fit_refuses_a_garbled_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        model.read_fit(fit_folder(tmp_path, code_31="wrdata_garbled.txt"))


def test_read_fit_of_whole_files(tmp_path):
    points, line = model.read_fit(fit_folder(tmp_path))
    assert [(temp, code) for temp, code, _, _ in points] == [(0, 0), (35, 0), (70, 0), (0, 31), (35, 31), (70, 31)]
    assert len(line) == 7
    core = model.fit_core(points, line, 1.8)
    assert 1.2 < core.slope_factor < 2.2


def test_bench_needs_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main(["model", "bench"]) == 1


def tilted_core(flat_ratio, slope):
    return model.Core(TiltedStage(0.1, 0.0, 0.0), TiltedStage(0.1, slope, flat_ratio), 1.0, 0.0, 0.0, 1.8)


def test_trim_yield_counts_the_samples_that_meet_the_limit():
    good = tilted_core(model.fingers(12) / model.LOWER_FINGERS, 1e-3)
    # no code reaches a width three times M5B's, so its best code still drifts by about 90 mV over 70 C
    bad = tilted_core(3.0, 1e-3)
    assert bad.tc_ppm(bad.best_code()) > 150
    assert model.trim_yield([good, bad]) == 0.5
    assert model.trim_yield([bad, good]) == 0.5
    assert model.trim_yield([good, good]) == 1.0
    with pytest.raises(measure.MeasureError):
        model.trim_yield([])


@pytest.mark.parametrize("script", ["exit 1", "echo 'Error: unknown subckt'"])
def test_a_failed_simulation_fails_the_bench(tmp_path, monkeypatch, script):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text(f"#!/bin/sh\n{script}\n")
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    with pytest.raises(measure.MeasureError):
        model._simulate(str(tmp_path), "model_fit")
