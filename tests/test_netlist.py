import importlib.util
import os
import subprocess
import sys

import pytest

from gds_case import write_gds

SCRIPT = os.path.join(os.path.dirname(__file__), os.pardir, "layout", "netlist.py")

spec = importlib.util.spec_from_file_location("netlist", SCRIPT)
netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(netlist)

# the kit's layer numbers
ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
NWELL = (31, 0)

SCHEMATIC = """\
.subckt demo vreg vss vbot wells=1
* output pair
XM1 vbot vbot vreg vreg sg13_hv_pmos w=2u l=1u ng=2
XMQ vbot vss vbot vreg sg13_hv_pmos w=2u l=1u ng=2
XDW vreg vreg vss isolbox w=10u l=4u mf={wells}
.ends demo
"""

MAGIC = """\
* NGSPICE file created from demo_flat.ext - technology: ihp-sg13g2

.subckt demo_flat vss vreg vbot
X0 vreg vbot vbot vreg sg13_hv_pmos ad=0.2p pd=2u as=0.3p
+ ps=3u w=1u l=1u M=2
X1 vbot vss vbot vreg sg13_hv_pmos ad=0.3p pd=2u as=0.47105n ps=3.72706m w=1u l=1u M=2
X2 vbot vbot vbot vbot sg13_hv_pmos ad=0.3p pd=2u as=0 ps=0 w=1u l=1u M=4
C0 vreg vbot 1.5f
C1 vreg vss 0
.ends
"""


def tap(x, y, net, p_type=False):
    """A well or substrate tap with its contact, metal1 pad and label."""
    boxes = [(*ACTIV, x, y, x + 1, y + 1), (*CONT, x + 0.4, y + 0.4, x + 0.56, y + 0.56),
             (*METAL1, x + 0.2, y + 0.2, x + 0.8, y + 0.8)]
    if p_type:
        boxes.append((*PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2))
    return boxes, [(*METAL1_TEXT, x + 0.5, y + 0.5, net)] if net else []


def demo_layout(path, vreg_label="vreg"):
    boxes = [(*NWELL, 0, 0, 10, 4), (*NWELL, 20, 0, 23, 3), (*NWELL, 30, 0, 33, 3)]
    texts = []
    for x, net, p_type in [(1, vreg_label, False), (21, "vbot", False), (31, "vreg", False), (40, "vss", True)]:
        more_boxes, more_texts = tap(x, 1, net, p_type)
        boxes += more_boxes
        texts += more_texts
    return write_gds(path, boxes, texts)


def run(tmp_path, magic=MAGIC, schematic=SCHEMATIC, **layout):
    (tmp_path / "magic.spice").write_text(magic)
    (tmp_path / "demo.sp").write_text(schematic)
    demo_layout(tmp_path / "demo.gds", **layout)
    python = os.environ.get("PYTHON_EXE", sys.executable)
    command = [python, SCRIPT, "--cell", "demo", "--magic", str(tmp_path / "magic.spice"),
               "--gds", str(tmp_path / "demo.gds"), "--schematic", str(tmp_path / "demo.sp"),
               "--command", "make demo", "--out", str(tmp_path / "demo.spice")]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    out = tmp_path / "demo.spice"
    return result, out.read_text().splitlines() if out.exists() else []


def test_rectangle_of_a_rectangle():
    width, length = netlist.rectangle(40.0, 28.0)
    assert width == pytest.approx(10.0)
    assert length == pytest.approx(4.0)


def test_rectangle_of_a_square():
    assert netlist.rectangle(9.0, 12.0) == pytest.approx((3.0, 3.0))


def test_rectangle_refuses_an_impossible_well():
    with pytest.raises(netlist.NetlistError):
        netlist.rectangle(100.0, 20.0)


def test_numbers_with_suffixes():
    assert netlist.number("0.47105n") == pytest.approx(4.7105e-10)
    assert netlist.number("57.25f") == pytest.approx(5.725e-14)
    assert netlist.number("2MEG") == pytest.approx(2e6)
    assert netlist.engineering(687e-12) == "687p"
    assert netlist.engineering(8.88e-3) == "8.88m"


def test_fingers_become_ng_with_areas_of_all_fingers():
    device = netlist.instance("X0 vreg vdda vdda vdda sg13_hv_pmos ad=57.25f pd=0.74u as=57.25f ps=0.74u "
                              "w=0.175u l=1u M=12000")
    netlist.finger_form(device)
    assert device.parameters["w"] == "2100u"
    assert device.parameters["ng"] == "12000"
    assert "m" not in device.parameters
    assert netlist.number(device.parameters["as"]) == pytest.approx(687e-12)
    assert netlist.number(device.parameters["pd"]) == pytest.approx(8.88e-3)


def test_shared_source_and_drain_drop_magic_areas():
    device = netlist.instance("X9 vbot trim_n0 vbot vreg sg13_hv_pmos ad=0.442p pd=3.28u as=0.47105n "
                              "ps=3.72706m w=1.3u l=0.5u")
    netlist.finger_form(device)
    assert device.line() == "X9 vbot trim_n0 vbot vreg sg13_hv_pmos w=1.3u l=0.5u ng=1"


def test_missing_junction_area_fails():
    device = netlist.instance("X3 a g b b sg13_hv_pmos ad=1p pd=2u as=0 ps=0 w=1u l=1u")
    with pytest.raises(netlist.NetlistError):
        netlist.finger_form(device)


def test_devices_follow_the_schematic():
    schematic = [netlist.instance("XM5A vbot vbot vref vref sg13_hv_pmos w=840u l=1u ng=84"),
                 netlist.instance("XCKR vdda vref cap_cmim w=9u l=9u")]
    devices = [netlist.instance("X27 vdda vref cap_cmim l=9u w=9u"),
               netlist.instance("X8 vref vbot vbot vref sg13_hv_pmos w=840u l=1u ng=84 as=1p ad=2p ps=3u pd=4u"),
               netlist.instance("X15 vbot vbot vbot vref sg13_hv_pmos w=40u l=1u ng=4")]
    ordered = netlist.follow_schematic(devices, schematic)
    assert [device.name for device in ordered] == ["XM5A", "XCKR", "X15"]
    assert ordered[0].nodes == ["vbot", "vbot", "vref", "vref"]
    assert ordered[0].parameters == {"w": "840u", "l": "1u", "ng": "84", "ad": "1p", "as": "2p",
                                     "pd": "3u", "ps": "4u"}


def test_netlist_from_a_small_layout(tmp_path):
    result, lines = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert lines[0].startswith("* generated by make demo")
    assert lines[1] == ".subckt demo vreg vss vbot wells=1"
    assert lines[2] == "XM1 vbot vbot vreg vreg sg13_hv_pmos w=2u l=1u ng=2 ad=600f as=400f pd=6u ps=4u"
    assert lines[3] == "XMQ vbot vss vbot vreg sg13_hv_pmos w=2u l=1u ng=2"
    assert not any(line.startswith("X2 ") for line in lines)
    assert "Xwell_vreg_1 vreg vreg vss isolbox w=10u l=4u mf={wells}" in lines
    assert "Xwell_vreg_2 vreg vreg vss isolbox w=3u l=3u mf={wells}" in lines
    assert "Xwell_vbot_1 vbot vbot vss isolbox w=3u l=3u mf={wells}" in lines
    assert "C0 vbot vreg 1.5f" in lines
    assert not any(line.startswith("C1 ") for line in lines)
    assert lines[-1] == ".ends demo"


def test_unlabelled_well_fails(tmp_path):
    result, lines = run(tmp_path, vreg_label="")
    assert result.returncode == 1
    assert "no label" in result.stderr
    assert lines == []


def test_floating_metal_fails(tmp_path):
    magic = MAGIC.replace("C1 vreg vss 0", "C1 vreg m2_100_200# 0.5f")
    result, lines = run(tmp_path, magic=magic)
    assert result.returncode == 1
    assert "m2_100_200#" in result.stderr


def test_other_ports_fail(tmp_path):
    magic = MAGIC.replace(".subckt demo_flat vss vreg vbot", ".subckt demo_flat vss vreg vout")
    result, _ = run(tmp_path, magic=magic)
    assert result.returncode == 1
    assert "ports" in result.stderr


def test_net_missing_from_the_layout_fails(tmp_path):
    schematic = SCHEMATIC.replace("XMQ vbot vss vbot vreg", "XMQ vbot vss vbot vcas")
    result, _ = run(tmp_path, schematic=schematic)
    assert result.returncode == 1
    assert "vcas" in result.stderr
