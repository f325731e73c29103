"""Model of the reference's output, buffer and noise, fitted to short simulations at one corner.

    python3 -m elkora.model bench        the model bench of signoff (reads SIGNOFF_DIR, _HEADER, _NETLIST)
    python3 -m elkora.model records      corners and mismatch samples through signoff sim, written under doc/
"""

import dataclasses
import json
import math
import os
import shutil
import subprocess
import sys

import numpy

from elkora import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

BOLTZMANN_OVER_CHARGE = 1.380649e-23 / 1.602176634e-19
ZERO_CELSIUS = 273.15
REFERENCE_KELVIN = 300.15

# lower output device and its trim units, in 10 um by 1 um fingers
LOWER_FINGERS = 86
TRIM_FINGERS = (2, 4, 8, 16, 32)
CODES = range(32)

FIT_CODES = (0, 31)
TEMPERATURES = [5.0 * step for step in range(15)]
SUPPLIES = [1.5 + 0.1 * step for step in range(19)]
BAND = 1e-3


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_CHARGE * (temp_c + ZERO_CELSIUS)


def fingers(code):
    """Fingers of M5B with the trim units that the code turns on."""
    if code not in CODES:
        raise measure.MeasureError(f"no trim code {code}")
    return LOWER_FINGERS + sum(weight for bit, weight in enumerate(TRIM_FINGERS) if code >> bit & 1)


def triode_lift(vsd, temp_c):
    """Extra source-gate voltage of a diode-connected device below a few VT: -VT ln(1 - exp(-VSD / VT))."""
    vt = thermal_voltage(temp_c)
    return -vt * math.log(-math.expm1(-vsd / vt))


def current_term(temp_c):
    """VT ln(T / T0): the temperature exponent of the current against the device's specific current."""
    return thermal_voltage(temp_c) * math.log((temp_c + ZERO_CELSIUS) / REFERENCE_KELVIN)


@dataclasses.dataclass
class Stage:
    """One diode-connected output device carrying I7.

    VSG = step + slope T + exponent VT ln(T / T0) + n VT ln(W0 / W) + n lift(VSG), where step and
    slope are the threshold pair's difference |Vth5| - nR |Vth8| with the current ratio's constant
    part, in the form of the threshold-step reference (the pMOS-only picowatt reference,
    Sections 2.3 and 2.5). W0 is the device's drawn width, so the width term is the trim's.
    """

    step: float
    slope: float
    exponent: float

    def vsg(self, temp_c, slope_factor, width_ratio=1.0):
        base = (self.step + self.slope * temp_c + self.exponent * current_term(temp_c)
                + slope_factor * thermal_voltage(temp_c) * math.log(1.0 / width_ratio))
        vsg = base
        for _ in range(100):
            following = base + slope_factor * triode_lift(vsg, temp_c)
            if abs(following - vsg) < 1e-12:
                return following
            vsg = following
        raise measure.MeasureError(f"the stage does not settle at {temp_c} C")


@dataclasses.dataclass
class Core:
    upper: Stage
    lower: Stage
    slope_factor: float
    regulator_gain: float
    stage_gain: float
    supply: float

    def vbot(self, temp_c, code):
        return self.lower.vsg(temp_c, self.slope_factor, fingers(code) / LOWER_FINGERS)

    def vref(self, temp_c, code, supply=None):
        line = 0.0 if supply is None else self.regulator_gain * self.stage_gain * (supply - self.supply)
        return self.upper.vsg(temp_c, self.slope_factor) + self.vbot(temp_c, code) + line

    def curve(self, code, temps=TEMPERATURES, supply=None):
        return [self.vref(temp, code, supply) for temp in temps]

    def tc_ppm(self, code):
        return measure.box_tc_ppm(TEMPERATURES, self.curve(code))

    def best_code(self):
        return measure.best({code: self.tc_ppm(code) for code in CODES})

    def line_sensitivity_pct_per_v(self, code, temp_c=27.0):
        return measure.line_sensitivity_pct_per_v(SUPPLIES, [self.vref(temp_c, code, supply) for supply in SUPPLIES])


def _least_squares(rows, values, names):
    matrix = numpy.array(rows, dtype=float)
    if not numpy.all(numpy.isfinite(matrix)) or not numpy.all(numpy.isfinite(values)):
        raise measure.MeasureError("a fit point is not a finite number")
    if numpy.linalg.matrix_rank(matrix) < len(names):
        raise measure.MeasureError(f"the points do not fix {', '.join(names)}")
    solution = numpy.linalg.lstsq(matrix, numpy.array(values, dtype=float), rcond=None)[0]
    return dict(zip(names, map(float, solution)))


def fit_core(points, line, supply):
    """Core parameters from operating points.

    points: (temperature, code, vref, vbot) at the given supply, at least two codes and three
    temperatures; line: (supply, vreg, vref) at one temperature and code.
    """
    if len({code for _, code, _, _ in points}) < 2 or len({temp for temp, *_ in points}) < 3:
        raise measure.MeasureError("the fit needs two codes at three temperatures")

    # lower device: its width ratio sets the slope factor
    rows, values = [], []
    for temp, code, _, vbot in points:
        width_term = thermal_voltage(temp) * math.log(LOWER_FINGERS / fingers(code))
        rows.append([1.0, temp, current_term(temp), width_term + triode_lift(vbot, temp)])
        values.append(vbot)
    lower = _least_squares(rows, values, ("step", "slope", "exponent", "slope_factor"))
    slope_factor = lower.pop("slope_factor")

    # upper device: same finger, so the same slope factor
    rows, values = [], []
    for temp, _, vref, vbot in points:
        vsg = vref - vbot
        rows.append([1.0, temp, current_term(temp)])
        values.append(vsg - slope_factor * triode_lift(vsg, temp))
    upper = _least_squares(rows, values, ("step", "slope", "exponent"))

    # pre-regulator, then the second stage
    supplies, vregs, vrefs = zip(*line)
    regulator_gain, _ = measure.line_fit(supplies, vregs)
    if regulator_gain == 0:
        raise measure.MeasureError("the pre-regulator does not move with the supply")
    order = sorted(range(len(vregs)), key=lambda index: vregs[index])
    stage_gain, _ = measure.line_fit([vregs[index] for index in order], [vrefs[index] for index in order])
    return Core(Stage(**upper), Stage(**lower), slope_factor, regulator_gain, stage_gain, supply)


@dataclasses.dataclass
class Buffer:
    """Unity-gain follower: offset, two-pole loop and slew."""

    offset: float
    unity_gain_hz: float
    phase_margin_deg: float
    slew_v_per_s: float

    def settle_time(self, step, band=BAND):
        """Slewing while the error exceeds the loop's linear range, then the two-pole decay into the band."""
        if step <= 0 or band <= 0 or self.slew_v_per_s <= 0 or self.unity_gain_hz <= 0:
            raise measure.MeasureError("step, band, slew and unity-gain frequency must be positive")
        if not 0 < self.phase_margin_deg < 90:
            raise measure.MeasureError(f"a two-pole loop has no phase margin of {self.phase_margin_deg:g} deg")
        unity = 2 * math.pi * self.unity_gain_hz
        second_pole = unity * math.tan(math.radians(self.phase_margin_deg))
        linear_range = self.slew_v_per_s / unity
        slewing = max(step - linear_range, 0.0) / self.slew_v_per_s
        error = min(step, linear_range)
        if error <= band:
            return slewing
        natural = math.sqrt(unity * second_pole)
        damping = 0.5 * math.sqrt(second_pole / unity)
        if damping < 1:
            envelope = math.sqrt(1 - damping ** 2)
            return slewing + max(math.log(error / (band * envelope)), 0.0) / (damping * natural)
        slower = natural * (damping - math.sqrt(damping ** 2 - 1))
        return slewing + math.log(error / band) / slower


def noise_rms(freqs, density):
    """RMS of a noise density (V/rtHz) over its band, each interval integrated as a power law."""
    freqs, density = measure._checked(freqs, density)
    if freqs[0] <= 0 or min(density) <= 0:
        raise measure.MeasureError("frequencies and densities must be positive")
    power = 0.0
    for f0, s0, f1, s1 in zip(freqs, density, freqs[1:], density[1:]):
        exponent = 2 * math.log(s1 / s0) / math.log(f1 / f0)
        if abs(exponent + 1) < 1e-9:
            power += s0 ** 2 * f0 * math.log(f1 / f0)
        else:
            power += s0 ** 2 * f0 / (exponent + 1) * ((f1 / f0) ** (exponent + 1) - 1)
    return math.sqrt(power)


def loop_figures(freqs, gain_db, phase_deg):
    """Unity-gain frequency and phase margin from the loop gain."""
    unity = measure.first_crossing(freqs, gain_db, 0.0, rising=False)
    return unity, 180.0 + measure.value_at(freqs, phase_deg, unity)


def slew_rate(times, volts, start):
    """Mean rate between 20 % and 80 % of the final value of a rising step from start."""
    final = volts[-1]
    if final <= 0:
        raise measure.MeasureError("the output does not rise")
    low = measure.first_crossing(times, volts, 0.2 * final, start=start)
    high = measure.first_crossing(times, volts, 0.8 * final, start=start)
    return 0.6 * final / (high - low)


# the bench: decks under bench/, run in SIGNOFF_DIR beside the header and netlist
def _environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise measure.MeasureError(f"not set: {', '.join(missing)}")
    return [os.environ[name] for name in names]


def _simulate(folder, deck):
    shutil.copy(os.path.join(ROOT, "bench", f"{deck}.sp"), folder)
    # the kit's .spiceinit finds its compiled models through PDK
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    with open(os.path.join(folder, f"{deck}.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0 or "Error" in result.stdout + result.stderr:
        raise measure.MeasureError(f"{deck} failed (exit {result.returncode}); see {deck}.log")


def read_fit(folder):
    points = []
    for code in FIT_CODES:
        columns = measure.read_columns(os.path.join(folder, f"fit_code_{code}"), ["v(vref)", "v(xcore.vbot)"])
        for temp, vref, vbot in zip(columns["temp-sweep"], columns["v(vref)"], columns["v(xcore.vbot)"]):
            points.append((temp, code, vref, vbot))
    columns = measure.read_columns(os.path.join(folder, "fit_line"), ["v(vref)", "v(xcore.vreg)"])
    line = list(zip(columns["v-sweep"], columns["v(xcore.vreg)"], columns["v(vref)"]))
    return points, line


ENABLE_TIME = 2e-6


def read_buffer(folder):
    offset = measure.read_columns(os.path.join(folder, "buffer_offset"), ["offset"])["offset"][0]
    loop = measure.read_columns(os.path.join(folder, "buffer_loop"), ["loop_db", "loop_phase"])
    unity, margin = loop_figures(loop["frequency"], loop["loop_db"], loop["loop_phase"])
    step = measure.read_columns(os.path.join(folder, "buffer_enable"), ["v(vout)"])
    slew = slew_rate(step["time"], step["v(vout)"], start=ENABLE_TIME)
    settle = measure.settle_time(step["time"], step["v(vout)"], step["v(vout)"][-1], BAND, start=ENABLE_TIME)
    return Buffer(offset, unity, margin, slew), settle


def bench():
    folder, header, netlist, temp, supply, _ = _environment()
    temp, supply = float(temp), float(supply)
    for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
        target = os.path.join(folder, name)
        if not (os.path.exists(target) and os.path.samefile(source, target)):
            shutil.copy(source, target)
    for include in ("core_drive.inc", "buffer_running.inc", "core_nodesets.inc"):
        shutil.copy(os.path.join(ROOT, "bench", include), folder)
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), folder)

    # fit, then the transistors at the model's best code; each deck that holds the core writes its
    # own start-up reach, and a point off the branch leaves every figure out
    _simulate(folder, "model_fit")
    if not measure.branch_holds(folder, ["fit_code_0", "fit_code_31", "fit_line"]):
        return {"branch_ok": 0}
    core = fit_core(*read_fit(folder), supply)
    code = core.best_code()
    with open(os.path.join(folder, "code.inc"), "w") as handle:
        handle.write(".param " + " ".join(f"bit{bit}={code >> bit & 1}" for bit in range(5)) + "\n")
    _simulate(folder, "model_compare")
    if not measure.branch_holds(folder, ["compare"]):
        return {"branch_ok": 0}
    columns = measure.read_columns(os.path.join(folder, "compare"), ["v(vref)"])
    temps, volts = columns["temp-sweep"], columns["v(vref)"]
    if [round(temp, 6) for temp in temps] != TEMPERATURES:
        raise measure.MeasureError("the comparison sweep does not run 0 to 70 C in 5 C steps")
    error = max(abs(core.vref(temp, code) - volt) for temp, volt in zip(temps, volts))

    # buffer and noise
    for deck in ("model_buffer", "model_slew", "model_noise"):
        _simulate(folder, deck)
    if not measure.branch_holds(folder, ["noise_op"]):
        return {"branch_ok": 0}
    buffer, settle = read_buffer(folder)
    noise = measure.read_columns(os.path.join(folder, "noise_density"), ["onoise_spectrum"])
    vn = noise_rms(noise["frequency"], noise["onoise_spectrum"])

    with open(os.path.join(folder, "model.json"), "w") as handle:
        json.dump({"core": dataclasses.asdict(core), "buffer": dataclasses.asdict(buffer), "vn_rms": vn,
                   "corner": os.environ.get("SIGNOFF_CORNER"), "seed": os.environ.get("SIGNOFF_SEED")},
                  handle, indent=1)

    return {
        "branch_ok": 1,
        "vref_error_mv": error * 1e3,
        "model_best_code": code,
        "model_tc_best_ppm": core.tc_ppm(code),
        "model_tc_untrimmed_ppm": core.tc_ppm(16),
        "model_vref_mv": core.vref(27.0, code) * 1e3,
        "model_ls_pct_per_v": core.line_sensitivity_pct_per_v(code),
        "model_slope_factor": core.slope_factor,
        "buffer_offset_mv": buffer.offset * 1e3,
        "buffer_ugf_khz": buffer.unity_gain_hz * 1e-3,
        "buffer_pm_deg": buffer.phase_margin_deg,
        "buffer_slew_v_per_ms": buffer.slew_v_per_s * 1e-3,
        "model_settle_us": buffer.settle_time(core.vref(temp, 16)) * 1e6,
        "buffer_settle_us": settle * 1e6,
        "model_vn_uv_rms": vn * 1e6,
    }


# records: the bench through signoff sim at each corner and over the mismatch samples
RECORD_CORNERS = ("tt", "slow", "fast")
SAMPLES = 20
TRIMMED_LIMIT = 150.0
CONFIG = "signoff/elkora.toml"
RUNS = os.path.join("build", "signoff", "elkora.sim.model", "spec", "model")
RECORDS_COMMAND = "make model-records"


def _run_bench(corner, samples=0):
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner]
    if samples:
        command += ["--samples", str(samples)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise measure.MeasureError(f"{' '.join(command)} exited with {result.returncode}: {result.stdout[-500:]}")
    names = [f"{corner}_sample_{index}" for index in range(1, samples + 1)] if samples else [corner]
    found = []
    for name in names:
        path = os.path.join(ROOT, RUNS, name, "model.json")
        if not os.path.exists(path):
            raise measure.MeasureError(f"{' '.join(command)} left no {path}")
        with open(path) as handle:
            found.append(json.load(handle))
    return found


def core_of(record):
    fields = dict(record["core"])
    return Core(Stage(**fields.pop("upper")), Stage(**fields.pop("lower")), **fields)


def buffer_of(record):
    return Buffer(**record["buffer"])


def _spread(values):
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)) if len(values) > 1 else 0.0
    return mean, sigma, min(values), max(values)


def trim_yield(cores, limit=TRIMMED_LIMIT):
    """Share of cores whose best code meets the trimmed limit."""
    if not cores:
        raise measure.MeasureError("no samples")
    return sum(core.tc_ppm(core.best_code()) <= limit for core in cores) / len(cores)


def _table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(lines + [rule])


def records(doc):
    corners = {corner: _run_bench(corner)[0] for corner in RECORD_CORNERS}
    samples = _run_bench("tt", SAMPLES)

    with open(os.path.join(doc, "model_parameters.json"), "w") as handle:
        json.dump({"generated_by": RECORDS_COMMAND, "corners": corners, "samples": samples}, handle, indent=1)

    with open(os.path.join(doc, "model_curves.csv"), "w") as handle:
        handle.write(f"# generated by {RECORDS_COMMAND}: model output at {', '.join(RECORD_CORNERS)}, every code\n")
        handle.write("corner,code,temp_c,vref_mv\n")
        for corner, record in corners.items():
            core = core_of(record)
            for code in CODES:
                for temp, volts in zip(TEMPERATURES, core.curve(code)):
                    handle.write(f"{corner},{code},{temp:g},{volts * 1e3:.4f}\n")

    rows = []
    for corner, record in corners.items():
        core, buffer = core_of(record), buffer_of(record)
        code = core.best_code()
        rows.append([corner, f"{core.slope_factor:.3f}", f"{core.vref(27.0, 16) * 1e3:.1f}", f"{core.tc_ppm(16):.1f}",
                     code, f"{core.tc_ppm(code):.1f}",
                     f"{core.vref(27.0, code) * 1e3:.1f}", f"{core.line_sensitivity_pct_per_v(code):.3f}",
                     f"{buffer.offset * 1e3:.2f}", f"{buffer.unity_gain_hz * 1e-3:.0f}", f"{buffer.phase_margin_deg:.1f}",
                     f"{buffer.settle_time(core.vref(27.0, 16)) * 1e6:.2f}", f"{record['vn_rms'] * 1e6:.1f}"])
    corner_table = _table(["corner", "n", "VREF code 16 (mV)", "TC code 16", "best code", "TC best", "VREF best (mV)", "LS (%/V)",
                           "offset (mV)", "UGF (kHz)", "PM (deg)", "settle (us)", "noise (uV)"], rows)

    cores = [core_of(record) for record in samples]
    untrimmed = [core.vref(27.0, 16) * 1e3 for core in cores]
    before = [core.tc_ppm(16) for core in cores]
    best_codes = [core.best_code() for core in cores]
    after = [core.tc_ppm(code) for core, code in zip(cores, best_codes)]
    offsets = [record["buffer"]["offset"] * 1e3 for record in samples]
    rows = [[name, *(f"{value:.{digits}f}" for value in _spread(values))] for name, values, digits in (
        ("VREF at code 16, 27 C (mV)", untrimmed, 2),
        ("TC at code 16 (ppm/C)", before, 1),
        ("TC at the best code (ppm/C)", after, 1),
        ("best code", best_codes, 1),
        ("buffer offset (mV)", offsets, 2),
    )]
    sample_table = _table(["figure", "mean", "sigma", "min", "max"], rows)

    text = f"""Model records
=============

Written by ``{RECORDS_COMMAND}`` (``python3 -m elkora.model records``), which runs the model bench
through ``signoff sim {CONFIG} model`` at the corners tt, slow and fast and over {SAMPLES} fixed-seed
mismatch samples at tt, and evaluates the fitted model of each run. The core is the extracted
netlist, the bias generator and buffer are schematics. Every figure here is the model's, fitted to
that run's own operating points, except the buffer's offset, loop and slew, which are the
operating point, loop gain and enable transient of the buffer in that run. The model's output for
every code over 0 to 70 C is in ``model_curves.csv`` beside this file, and its parameters in
``model_parameters.json``.

Corners
-------

TC is the box method over 0 to 70 C at the corner's supply, in ppm/C. LS is over 1.5 to 3.3 V at
27 C. Settle is the model's time from the buffer's enable to within 1 mV of a step to the output
at code 16, from its loop and slew, without the enable's own turn-on. Noise is the .noise density
of the core and the buffer, integrated over 0.1 to 10 Hz.

{corner_table}

Mismatch at tt
--------------

{sample_table}

Trim yield: {trim_yield(cores) * 100:.0f} % of the {len(cores)} samples meet {TRIMMED_LIMIT:g} ppm/C at their own best
code ({trim_yield(cores, 50.0) * 100:.0f} % meet 50 ppm/C).
"""
    with open(os.path.join(doc, "model_records.rst"), "w") as handle:
        handle.write(text)


def main(argv):
    try:
        if argv[1:] == ["bench"]:
            figures = bench()
        elif argv[1:] == ["records"]:
            records(os.path.join(ROOT, "doc"))
            return 0
        else:
            print(__doc__.strip(), file=sys.stderr)
            return 2
    except (measure.MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
