"""layout/merge_parallel.py on small extracted netlists with known merges."""

import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPT = ROOT / "layout" / "merge_parallel.py"

NETLIST = """* test core, extracted by Magic
.subckt core A B G S VDD
X0 A G S S sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.15
X1 S G A S sky130_fd_pr__nfet_01v8 ad=4 pd=10 as=3 ps=8 w=5 l=0.15
X2 A G S S sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.15
X3 B G S S sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15
X4 A S S S sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15
X5 A G S S sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2.5 l=0.15
X6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=6.6 l=0.35
X7 A B S sky130_fd_pr__res_high_po_0p35 l=11.76
X8 A B sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Cw0 A B 1.5e-15
.ends core
"""


def run(tmp_path, text):
    src, dst = tmp_path / "in.spice", tmp_path / "out.spice"
    src.write_text(text)
    r = subprocess.run([sys.executable, str(SCRIPT), str(src), str(dst)],
                       capture_output=True, text=True, timeout=60)
    return r, (dst.read_text().splitlines() if dst.exists() else [])


def params(line):
    return dict(t.split("=") for t in line.split()[6:])


def test_parallel_fingers_merge(tmp_path):
    r, out = run(tmp_path, NETLIST)
    assert r.returncode == 0, r.stderr
    inst = {ln.split()[0]: ln for ln in out if ln.startswith("X")}
    # X0, X1 (drawn with source and drain the other way) and X2 are one device, m = mult = 3
    assert "X1" not in inst and "X2" not in inst
    x0 = inst["X0"].split()
    assert x0[1:6] == ["A", "G", "S", "S", "sky130_fd_pr__nfet_01v8"]
    p = params(inst["X0"])
    assert float(p["m"]) == 3 and float(p["mult"]) == 3
    # X1's drain is S: its ad/pd (4, 10) belong to the source side; the means keep the totals
    assert float(p["ad"]) == pytest.approx((1 + 3 + 1) / 3, rel=1e-5)
    assert float(p["as"]) == pytest.approx((2 + 4 + 2) / 3, rel=1e-5)
    assert float(p["pd"]) == pytest.approx((4 + 8 + 4) / 3, rel=1e-5)
    assert float(p["ps"]) == pytest.approx((6 + 10 + 6) / 3, rel=1e-5)
    assert p["w"] == "5" and p["l"] == "0.15"


def test_other_devices_stay_apart_or_pass_through(tmp_path):
    r, out = run(tmp_path, NETLIST)
    inst = {ln.split()[0]: ln for ln in out if ln.startswith("X")}
    for name in ("X3", "X4", "X5"):  # other drain, other gate, other width: not parallel to X0
        assert "m=" not in inst[name]
    assert "X6" not in inst  # every terminal on VDD: a shorted dummy, dropped
    assert "X7 A B S sky130_fd_pr__res_high_po_0p35 l=11.76" in out
    assert "X8 A B sky130_fd_pr__cap_mim_m3_1 w=10 l=10" in out
    assert "Cw0 A B 1.5e-15" in out
    assert ".subckt core A B G S VDD" in out and ".ends core" in out
    assert "7 extracted transistors as 4 instances, 1 shorted dummies dropped" in out[0]


def test_existing_multiplier_counts(tmp_path):
    text = NETLIST.replace("X2 A G S S sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.15",
                           "X2 A G S S sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.15 m=2 mult=2")
    r, out = run(tmp_path, text)
    assert r.returncode == 0, r.stderr
    x0 = next(ln for ln in out if ln.startswith("X0 "))
    assert float(params(x0)["m"]) == 4 and float(params(x0)["mult"]) == 4


@pytest.mark.parametrize("fault", ["no_ad", "bad_number", "no_subckt", "continuation", "missing"])
def test_bad_input_fails(tmp_path, fault):
    text = NETLIST
    if fault == "no_ad":
        text = text.replace("X3 B G S S sky130_fd_pr__nfet_01v8 ad=1 ", "X3 B G S S sky130_fd_pr__nfet_01v8 ")
    elif fault == "bad_number":
        text = text.replace("w=2.5", "w=2.5x")
    elif fault == "no_subckt":
        text = text.replace(".subckt core A B G S VDD\n", "")
    elif fault == "continuation":
        text = text.replace(" w=2.5 l=0.15", "\n+ w=2.5 l=0.15")
    if fault == "missing":
        r = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"),
                            str(tmp_path / "out.spice")], capture_output=True, text=True)
    else:
        r, _ = run(tmp_path, text)
    assert r.returncode != 0
    assert "error" in r.stderr
