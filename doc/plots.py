"""The datasheet's curves: python3 doc/plots.py VALUES_CSV (make plots).

Reads the model's records (model_parameters.json beside this file), the figures of the last whole
sign-off run (VALUES_CSV), and runs the wake and core_ls benches once at tt through signoff sim for
the waveforms.
"""

import csv
import json
import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

DOC = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(DOC)
sys.path.insert(0, ROOT)

from elkora import measure, model  # noqa: E402

CONFIG = "signoff/elkora.toml"
SIZE = (6.4, 3.6)
DPI = 100


def values(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise measure.MeasureError(f"{path} holds no rows")
    return rows


def simulate(bench):
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", "tt"], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise measure.MeasureError(f"signoff sim {bench} exited with {result.returncode}")
    # the run folder also names a row's own conditions (tt_temp_27)
    runs = os.path.join(ROOT, "build", "signoff", f"elkora.sim.{bench}", "spec", bench)
    found = [name for name in os.listdir(runs) if name == "tt" or name.startswith("tt_")]
    if len(found) != 1:
        raise measure.MeasureError(f"{runs} holds {len(found)} runs at tt, 1 expected")
    return os.path.join(runs, found[0])


def figure_of(table, row, corner):
    """A row's one figure at a corner; where also names the row's own conditions (tt vdd=1.8)."""
    found = [entry for entry in table if entry["row"] == row and entry["where"].split()[0] == corner]
    if len(found) != 1:
        raise measure.MeasureError(f"the values hold {len(found)} figures of {row} at {corner}, 1 expected")
    return float(found[0]["value"])


def codes_over_temperature(records, table):
    fig, axes = plt.subplots(1, 3, figsize=(9.6, 3.6), sharey=False)
    for axis, corner in zip(axes, model.RECORD_CORNERS):
        core = model.core_of(records["corners"][corner])
        best = core.best_code()
        for code in model.CODES:
            style = dict(color="black", linewidth=1.6) if code == best else dict(color="grey", linewidth=0.5)
            axis.plot(model.TEMPERATURES, [volts * 1e3 for volts in core.curve(code)], **style)
        trimmed = figure_of(table, "tc_trimmed", corner)
        axis.set_title(f"{corner}: model's best code {best}\n(transistors at their best: {trimmed:.1f} ppm/C)", fontsize=9)
        axis.set_xlabel("temperature (C)")
    axes[0].set_ylabel("VREF (mV), model")
    fig.tight_layout()
    fig.savefig(os.path.join(DOC, "vref_codes.png"), dpi=DPI)


def output_over_supply(folder, table):
    fig, axis = plt.subplots(figsize=SIZE)
    for code in (0, 16, 31):
        columns = measure.read_columns(os.path.join(folder, f"core_ls_{code}"), ["v(vref)"])
        axis.plot(columns["v-sweep"], [volts * 1e3 for volts in columns["v(vref)"]], label=f"code {code}")
    sensitivity = figure_of(table, "line_sensitivity", "tt")
    axis.set_title(f"core_ls at tt, 27 C, extracted core (worst code {sensitivity:.3f} %/V)", fontsize=9)
    axis.set_xlabel("vdda (V)")
    axis.set_ylabel("VREF (mV)")
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(DOC, "vref_supply.png"), dpi=DPI)


def wake_transient(folder, table):
    columns = measure.read_columns(os.path.join(folder, "wake.dat"), ["v(vout)", "vref", "v(ready)", "v(enable)"])
    time = [t * 1e6 for t in columns["time"]]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, height_ratios=[3, 1])
    top.plot(time, [v * 1e3 for v in columns["v(vout)"]], label="vout")
    top.plot(time, [v * 1e3 for v in columns["vref"]], label="vref")
    top.set_ylabel("mV")
    top.legend(fontsize=8)
    error = figure_of(table, "wake_settling", "tt")
    top.set_title(f"wake at tt, code 16, 5 pF (error 20 us after enable {error:.3f} mV)", fontsize=9)
    bottom.plot(time, columns["v(enable)"], label="enable")
    bottom.plot(time, columns["v(ready)"], label="ready")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(DOC, "wake.png"), dpi=DPI)


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        table = values(argv[1])
        with open(os.path.join(DOC, "model_parameters.json")) as handle:
            records = json.load(handle)
        codes_over_temperature(records, table)
        output_over_supply(simulate("core_ls"), table)
        wake_transient(simulate("wake"), table)
    except (measure.MeasureError, OSError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
