"""The sequencer's self-checking bench in Icarus, on the RTL and on the gate netlist: python3 -m elkora.seq_bench."""

import argparse
import os
import re
import shutil
import subprocess
import sys

from elkora import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = ("bench/seq_bench.sv", "bench/seq_model.sv")
RTL = "rtl/elkora_seq.sv"
NETLIST = "build/elkora_seq.v"
CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
CELL_FILES = ("sg13g2_stdcell.v", "sg13g2_udp.v")
TOP = "seq_bench"
SUMMARY = re.compile(r"summary: checks = (\d+), failures = (\d+)")
COMPILE_SECONDS = 120
RUN_SECONDS = 300
SHOWN = 20


class BenchError(RuntimeError):
    pass


def failures(text):
    """Failed checks in one simulation's output: one summary line, which agrees with its fail lines."""
    lines = [line.strip() for line in text.splitlines()]
    summaries = [line for line in lines if line.startswith("summary:")]
    if len(summaries) != 1:
        raise measure.MeasureError(f"{len(summaries)} summary lines, 1 expected")
    match = SUMMARY.fullmatch(summaries[0])
    if not match:
        raise measure.MeasureError(f"garbled summary line: {summaries[0]!r}")
    checks, failed = int(match.group(1)), int(match.group(2))
    if checks == 0:
        raise measure.MeasureError("the bench checked nothing")
    if failed > checks:
        raise measure.MeasureError(f"{failed} failures out of {checks} checks")
    listed = sum(1 for line in lines if line.startswith("fail:"))
    if listed != failed:
        raise measure.MeasureError(f"{listed} fail lines against {failed} failures in the summary")
    return failed


def _tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not on PATH")
    return path


def _file(path):
    if not os.path.isfile(path):
        raise BenchError(f"missing {path}")
    return path


def _run(command, log, seconds):
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise BenchError(f"time-out after {seconds} s: {' '.join(command)}") from None
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"exit code {done.returncode} from {os.path.basename(command[0])}, see {log}")
    return done.stdout


def simulate(name, sources, flags, folder):
    """Compiles and runs the bench on one design; returns its output."""
    image = os.path.join(folder, f"{name}.vvp")
    command = [_tool("iverilog"), "-g2012", *flags, "-s", TOP, "-o", image, *sources]
    _run(command, os.path.join(folder, f"{name}.compile.log"), COMPILE_SECONDS)
    return _run([_tool("vvp"), "-n", image], os.path.join(folder, f"{name}.log"), RUN_SECONDS)


def designs(root, pdk_root):
    """The two runs: the RTL, and the synthesised netlist on the kit's cell models."""
    rtl = _file(os.path.join(root, RTL))
    netlist = _file(os.path.join(root, NETLIST))
    if os.path.getmtime(netlist) < os.path.getmtime(rtl):
        raise BenchError(f"{NETLIST} is older than {RTL}: make {NETLIST}")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    cells = [_file(os.path.join(pdk_root, CELLS, cell)) for cell in CELL_FILES]
    bench = [_file(os.path.join(root, path)) for path in BENCH]
    # icarus warns that it runs no timing check of the cells ($setuphold, $recrem, $width) and makes
    # their delayed signals plain copies; with -gspecify it keeps their path delays, all zero
    return [("rtl", bench + [rtl], []), ("gate", bench + [netlist] + cells, ["-gspecify"])]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m elkora.seq_bench", description=__doc__)
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR, else build/seq_bench)")
    args = parser.parse_args(argv)
    folder = args.out or os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "seq_bench")
    total = 0
    try:
        os.makedirs(folder, exist_ok=True)
        for name, sources, flags in designs(ROOT, os.environ.get("PDK_ROOT")):
            output = simulate(name, sources, flags, folder)
            try:
                failed = failures(output)
            except measure.MeasureError as error:
                raise measure.MeasureError(f"{name}: {error}") from None
            total += failed
            print(f"seq_bench {name}: {failed} failed checks", file=sys.stderr)
            for line in [line for line in output.splitlines() if line.startswith("fail:")][:SHOWN]:
                print(f"  {line}", file=sys.stderr)
    except (measure.MeasureError, BenchError, OSError) as error:
        print(f"seq_bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
