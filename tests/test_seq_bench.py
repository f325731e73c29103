import os

import pytest

from elkora import measure, seq_bench

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_a_clean_run_has_no_failure():
    assert seq_bench.failures(read("seq_bench_pass.txt")) == 0


def test_ready_one_early_fails_87_checks():
    assert seq_bench.failures(read("seq_bench_ready_early.txt")) == 87


@pytest.mark.parametrize("name", ["seq_bench_garbled.txt", "seq_bench_timeout.txt"])
def test_a_garbled_or_missing_summary_raises(name):
    with pytest.raises(measure.MeasureError):
        seq_bench.failures(read(name))


def test_fail_lines_must_agree_with_the_summary():
    text = read("seq_bench_ready_early.txt").replace("failures = 87", "failures = 86")
    with pytest.raises(measure.MeasureError):
        seq_bench.failures(text)


def test_two_summaries_raise():
    text = read("seq_bench_pass.txt")
    with pytest.raises(measure.MeasureError):
        seq_bench.failures(text + text)


def test_a_bench_that_checked_nothing_raises():
    with pytest.raises(measure.MeasureError):
        seq_bench.failures("summary: checks = 0, failures = 0\n")


def touch(path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w"):
        pass


@pytest.fixture
def project(tmp_path, monkeypatch):
    # empty stand-ins for every file the bench reads, the netlist written after the RTL
    root = tmp_path / "project"
    for path in (seq_bench.RTL, *seq_bench.BENCH, seq_bench.NETLIST):
        touch(root / path)
    monkeypatch.setattr(seq_bench, "ROOT", str(root))
    return tmp_path


def test_no_kit_is_no_result(project, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(project / "nokit"))
    assert seq_bench.main(["--out", str(project / "run")]) != 0
    out, err = capsys.readouterr()
    assert "failures" not in out
    assert "nokit" in err


def test_no_simulator_is_no_result(project, monkeypatch, capsys):
    for cell in seq_bench.CELL_FILES:
        touch(project / "kit" / seq_bench.CELLS / cell)
    monkeypatch.setenv("PDK_ROOT", str(project / "kit"))
    monkeypatch.setenv("PATH", str(project))
    assert seq_bench.main(["--out", str(project / "run")]) != 0
    out, err = capsys.readouterr()
    assert "failures" not in out
    assert "iverilog is not on PATH" in err


def test_a_netlist_older_than_the_rtl_is_no_result(project, monkeypatch, capsys):
    rtl = os.path.join(seq_bench.ROOT, seq_bench.RTL)
    os.utime(rtl, (os.path.getmtime(rtl) + 10, os.path.getmtime(rtl) + 10))
    monkeypatch.setenv("PDK_ROOT", str(project / "nokit"))
    assert seq_bench.main(["--out", str(project / "run")]) != 0
    assert "older than" in capsys.readouterr().err
