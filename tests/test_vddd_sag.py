import math
import os
import shutil

import pytest

from elkora import measure, post

CASES = os.path.join(os.path.dirname(__file__), "cases")

# vddd leaves 1.2 V at 33.25 us, is at 0.6 V from 34.25 to 44.25 us and back at 45.25 us, so the
# sag runs from 33.75 to 44.75 us at 0.9 V; rst_n is low from 33.25 to 45.75 us and crosses 0.6 V
# at 45.755 us, and the buffer starts 2 us after that
RELEASE = 45.755e-6
START = RELEASE + 2e-6


def vddd_at(t, low):
    corners = [(0, 1.2), (33.25e-6, 1.2), (34.25e-6, low), (44.25e-6, low), (45.25e-6, 1.2), (1, 1.2)]
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        if t0 <= t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0)


def bump(t, at, height):
    return height * math.exp(-(((t - at) / 0.2e-6) ** 2))


def sag_record(path, tau=1e-6, kick=0.0, ready_before=30.5e-6, ready_after=72.5e-6, ready_cleared=33.26e-6,
               low=0.6, ready_bumps=(), vout_bumps=(), released=True):
    """Bumps are (time, height) pairs added to READY or VOUT."""
    rows = []
    for index in range(7376):
        t = index * 10e-9
        vddd = vddd_at(t, low)
        rst_n = 1.2 if 1e-6 < t <= 33.25e-6 or (released and t > 45.75e-6) else 0.0
        ready = 1.2 if ready_before <= t < ready_cleared or t >= ready_after else 0.0
        ready += sum(bump(t, at, height) for at, height in ready_bumps)
        vref = 0.2 + (kick if t >= RELEASE else 0.0)
        if 7.5e-6 <= t < 33.26e-6:
            vout = 0.201 * (1 - math.exp(-(t - 7.5e-6) / tau))
        elif t >= START:
            vout = (vref + 0.001) * (1 - math.exp(-(t - START) / tau))
        else:
            vout = 0.0
        vout += sum(bump(t, at, height) for at, height in vout_bumps)
        rows.append((t, vout, vref, ready, vddd, rst_n))
    with open(path, "w") as handle:
        handle.write("time v(vout) vref v(ready) v(vddd) v(rst_n)\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_vddd_sag_figures(tmp_path):
    sag_record(tmp_path / "vddd_sag.dat", kick=0.0004, ready_bumps=[(40e-6, 0.08)])
    figures = post.vddd_sag(str(tmp_path))
    assert figures["ready_sag_max_v"] == pytest.approx(0.08, abs=1e-6)

    # final is vout at the end less the kick on vref: 201 mV, the kick left as settling error
    assert figures["vout_mv"] == pytest.approx(201.0, abs=1e-3)
    assert figures["vref_kick_mv"] == pytest.approx(0.4, abs=1e-6)
    assert figures["settle_error_mv"] == pytest.approx(0.4, abs=1e-3)
    settle = 2e-6 + 1e-6 * math.log(0.2014 / 0.0014)
    assert figures["settle_us"] == pytest.approx(settle * 1e6, rel=1e-2)
    assert figures["ready_us"] == pytest.approx((72.5e-6 - RELEASE) * 1e6, abs=0.02)
    assert figures["ready_margin_us"] == pytest.approx((72.5e-6 - RELEASE - settle) * 1e6, rel=1e-2)
    assert figures["overshoot_mv"] == pytest.approx(0.0, abs=1e-3)


def test_vddd_sag_ready_before_settling_is_negative(tmp_path):
    sag_record(tmp_path / "vddd_sag.dat", tau=3e-6, ready_after=50e-6)
    figures = post.vddd_sag(str(tmp_path))
    assert figures["ready_margin_us"] == pytest.approx(50 - RELEASE * 1e6 - 2 - 3 * math.log(201), rel=1e-2)
    assert figures["ready_margin_us"] < 0


@pytest.mark.parametrize("heights", [(0.08, 0.03), (0.03, 0.08)])
def test_vddd_sag_takes_the_highest_ready_in_the_sag(tmp_path, heights):
    # READY's own edges around the sag lie outside it and do not count
    bumps = [(37e-6, heights[0]), (42e-6, heights[1])]
    sag_record(tmp_path / "vddd_sag.dat", ready_bumps=bumps)
    assert post.vddd_sag(str(tmp_path))["ready_sag_max_v"] == pytest.approx(0.08, abs=1e-6)


def test_vddd_sag_is_where_vddd_is_below_its_middle(tmp_path):
    # vddd is at 1.05 V at 33.5 and 45.0 us, above the middle, and at 0.75 V at 34.0 us
    bumps = [(33.5e-6, 0.3), (34.0e-6, 0.08), (45.0e-6, 0.3)]
    sag_record(tmp_path / "vddd_sag.dat", ready_bumps=bumps)
    assert post.vddd_sag(str(tmp_path))["ready_sag_max_v"] == pytest.approx(0.08, abs=1e-3)


@pytest.mark.parametrize("heights", [(0.005, 0.002), (0.002, 0.005)])
def test_vddd_sag_takes_the_larger_overshoot_after_the_sag(tmp_path, heights):
    # a larger bump in the wake before the sag belongs to the wake bench and does not count
    bumps = [(20e-6, 0.05), (START + 10e-6, heights[0]), (START + 15e-6, heights[1])]
    sag_record(tmp_path / "vddd_sag.dat", vout_bumps=bumps)
    assert post.vddd_sag(str(tmp_path))["overshoot_mv"] == pytest.approx(5.0, abs=0.02)


@pytest.mark.parametrize(
    "case",
    ["missing", "garbled", "no sag", "asleep before the sag", "high through the sag", "no ready after", "never released"],
)
def test_vddd_sag_fails_on_a_bad_record(tmp_path, case):
    path = tmp_path / "vddd_sag.dat"
    if case == "garbled":
        shutil.copy(os.path.join(CASES, "vddd_sag_garbled.dat"), path)
    elif case == "no sag":
        sag_record(path, low=1.2)
    elif case == "asleep before the sag":
        sag_record(path, ready_before=40e-6)
    elif case == "high through the sag":
        sag_record(path, ready_cleared=1.0)
    elif case == "no ready after":
        sag_record(path, ready_after=80e-6)
    elif case == "never released":
        sag_record(path, released=False)
    with pytest.raises(measure.MeasureError):
        post.vddd_sag(str(tmp_path))
    assert post.main(["post", "vddd_sag", str(tmp_path)]) == 1
