import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import bias  # noqa: E402

BIAS_GEN = """* bias_gen
.subckt bias_gen IBIAS VB VBN VBP VDD VSS
XMLEG PDRAIN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=8 w=1
XMPUNIT PDRAIN VBP VDD VDD sky130_fd_pr__pfet_01v8 l=16
+ w=2
XMFOLLOW VDD PDRAIN VBP VSS sky130_fd_pr__nfet_01v8 l=1 w=2
XMPULL1 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=8 w=1
XCLOOP VDD PDRAIN sky130_fd_pr__cap_mim_m3_1 w=45 l=45
.ends bias_gen
"""

LOADS = """.subckt tia X Y VBP VDD VSS
XM1 X VBP VDD VDD sky130_fd_pr__pfet_01v8 l=16 w=2
XM2 Y VBP VDD VDD sky130_fd_pr__pfet_01v8 l=16 w=2
.ends tia
.subckt top VDD VSS IBIAS
xbias IBIAS VB VBN VBP VDD VSS bias_gen
xtias XS YS VBP VDD VSS tia
xtiar XR YR VBP VDD VSS tia
.ends top
"""


def test_loop_opens_at_the_follower_gate():
    opened, gate = bias.open_loop(BIAS_GEN)
    assert gate == "pdrain"
    lines = opened.splitlines()
    assert "XMFOLLOW VDD LOOP_OPEN VBP VSS sky130_fd_pr__nfet_01v8 l=1 w=2" in lines
    assert lines.index("lbreak PDRAIN LOOP_OPEN 1g") < lines.index(".ends bias_gen")
    assert "XMPUNIT PDRAIN VBP VDD VDD sky130_fd_pr__pfet_01v8 l=16 w=2" in lines
    assert sum(line.startswith("XCLOOP VDD PDRAIN") for line in lines) == 1


def test_no_follower_fails():
    with pytest.raises(bias.BenchError):
        bias.open_loop(BIAS_GEN.replace("XMFOLLOW VDD PDRAIN VBP", "XMFOLLOW VDD PDRAIN OTHER"))


def test_two_followers_fail():
    second = "XMFOLLOW2 VDD PDRAIN VBP VSS sky130_fd_pr__nfet_01v8 l=1 w=2\n.ends bias_gen"
    with pytest.raises(bias.BenchError):
        bias.open_loop(BIAS_GEN.replace(".ends bias_gen", second))


def test_missing_bias_gen_fails():
    with pytest.raises(bias.BenchError):
        bias.open_loop(LOADS)


def test_gates_counted_through_the_hierarchy():
    opened, _ = bias.open_loop(BIAS_GEN)
    assert bias.vbp_gates(opened + LOADS, top="top") == 5
    third = "XM3 X VBP VDD VDD sky130_fd_pr__pfet_01v8 l=16 w=2\n.ends tia"
    assert bias.vbp_gates(opened + LOADS.replace(".ends tia", third), top="top") == 7


def test_failed_measure_raises():
    with pytest.raises(bias.BenchError):
        bias.read_values("ugf_hz = 1e5\n meas ac phase_ugf find loop_phase at=ugf_hz failed!\n")


def test_receiver_netlists():
    cells = "".join((ROOT / "build" / "xschem" / f"{name}.spice").read_text()
                    for name in ("bias_gen", "gate_bias", "det_core", "tia", "trim_dac", "comparator"))
    opened, gate = bias.open_loop(cells)
    assert gate == "pdrain"
    assert bias.vbp_gates(opened + (ROOT / "spice" / "wake_rx.spice").read_text()) == 48
