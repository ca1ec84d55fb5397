"""Known-answer tests of scripts/merge_fingers.py on small netlists written here.

A three-finger transistor whose middle finger has source and drain swapped, as Magic writes alternate
fingers; a finger of another width on the same nets; a shorted dummy; a capacitor and a resistor.
"""

import subprocess
import sys
from pathlib import Path

import pytest

import merge_fingers

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "merge_fingers.py"

NETLIST = """\
* cell, extracted by Magic
.subckt cell vdd vss a y
X0 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.2 ps=2.4 w=1 l=0.15
X1 vss a y vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=3.0 as=0.4 ps=4.0 w=1 l=0.15
X2 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=5.0 as=0.6 ps=6.0 w=1 l=0.15
X3 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=7.0 as=0.8 ps=8.0 w=2 l=0.15
X4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.9 pd=9.0 as=0 ps=0 w=4 l=0.35
X5 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.0 as=0.2 ps=2.0 w=2 l=0.15
X6 a y vss sky130_fd_pr__res_high_po_0p35 l=10
Cw0 y vss 1.5e-15
.ends cell
"""


def fets(lines):
    out = {}
    for line in lines:
        t = line.split()
        if line.startswith("X") and "fet" in t[5]:
            out[t[0]] = (t[1:6], dict(p.split("=") for p in t[6:]))
    return out


def test_fingers_become_one_device_with_m():
    text, before, after = merge_fingers.merge(NETLIST.splitlines())
    assert (before, after) == (6, 4)
    devices = fets(text)
    nodes, p = devices["X0"]
    # nets sorted: vss first, then y; the vss side gathers X0's source, X1's drain and X2's source
    assert nodes == ["vss", "a", "y", "vss", "sky130_fd_pr__nfet_01v8"]
    assert (p["w"], p["l"], p["m"], p["mult"]) == ("1", "0.15", "3", "3")
    assert float(p["ad"]) == pytest.approx((0.2 + 0.3 + 0.6) / 3)
    assert float(p["pd"]) == pytest.approx((2.4 + 3.0 + 6.0) / 3)
    assert float(p["as"]) == pytest.approx((0.1 + 0.4 + 0.5) / 3)
    assert float(p["ps"]) == pytest.approx((1.2 + 4.0 + 5.0) / 3)


def test_other_width_stays_apart_and_single_devices_keep_their_values():
    devices = fets(merge_fingers.merge(NETLIST.splitlines())[0])
    assert devices["X3"][1]["w"] == "2" and devices["X3"][1]["m"] == "1"
    assert float(devices["X3"][1]["ad"]) == pytest.approx(0.8)  # vss side: X3's source
    nodes, p = devices["X5"]
    assert nodes[1] == "a" and p["m"] == "1" and float(p["ad"]) + float(p["as"]) == pytest.approx(0.4)


def test_shorted_dummy_keeps_its_junction_total():
    nodes, p = fets(merge_fingers.merge(NETLIST.splitlines())[0])["X4"]
    assert nodes[:4] == ["vdd"] * 4
    assert float(p["ad"]) + float(p["as"]) == pytest.approx(0.9)
    assert float(p["pd"]) + float(p["ps"]) == pytest.approx(9.0)


def test_other_lines_pass_unchanged():
    text = merge_fingers.merge(NETLIST.splitlines())[0]
    for line in ("X6 a y vss sky130_fd_pr__res_high_po_0p35 l=10", "Cw0 y vss 1.5e-15", ".ends cell"):
        assert line in text


def test_unhandled_parameters_and_multiples_fail():
    with pytest.raises(ValueError, match="not handled"):
        merge_fingers.merge(["X0 y a vss vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=1 l=0.15 sa=1"])
    with pytest.raises(ValueError, match="already a multiple"):
        merge_fingers.merge(["X0 y a vss vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=1 l=0.15 m=2"])


def test_command_writes_the_file_and_refuses_continuations(tmp_path):
    src, dst = tmp_path / "in.spice", tmp_path / "out.spice"
    src.write_text(NETLIST)
    run = subprocess.run([sys.executable, str(SCRIPT), str(src), str(dst)], capture_output=True, text=True)
    assert run.returncode == 0 and "6 transistors -> 4" in run.stdout
    assert dst.read_text().splitlines()[1].startswith("* fingers merged by scripts/merge_fingers.py")
    src.write_text(NETLIST.replace(" w=2 l=0.15\n", "\n+ w=2 l=0.15\n"))
    run = subprocess.run([sys.executable, str(SCRIPT), str(src), str(dst)], capture_output=True, text=True)
    assert run.returncode != 0 and "continuation" in run.stderr
