"""Bias bench: loop gain of bias_gen's VBP regulation loop inside the whole receiver."""

import os
import re
import subprocess
import sys
from pathlib import Path

from spice_files import BenchError, joined, read_values, subcircuits

LOOP_NODE = "LOOP_OPEN"


def follower(lines):
    """The one transistor that drives VBP from its source with its gate elsewhere."""
    hits = [words for words in lines
            if words[0][0] in "xXmM" and len(words) > 5 and words[3].upper() == "VBP" and words[2].upper() != "VBP"]
    if len(hits) != 1:
        raise BenchError(f"bias_gen has {len(hits)} devices with their source on VBP, not one follower")
    return hits[0]


def open_loop(text):
    """text with bias_gen's loop opened at the follower gate for AC, and the name of the net it left.

    The follower gate moves to LOOP_OPEN, a 1 GH inductor closes the loop at DC and 1 F injects the
    AC test voltage there. Only the follower's own gate capacitance (a few fF against CLOOP) leaves
    the drain node, and the whole VBP load stays. Middlebrook's two-injection method at the same point
    gave phase margins within 0.1 degree of this break at the five corners.
    """
    text = joined(text)
    match = re.search(r"(?ims)^\.subckt\s+bias_gen\b.*?^\.ends[^\n]*", text)
    if not match:
        raise BenchError("the netlist has no .subckt bias_gen")
    block = match[0]
    device = follower(subcircuits(block)["bias_gen"][1])
    gate = device[2]
    opened = [LOOP_NODE if index == 2 else word for index, word in enumerate(device)]
    block, count = re.subn(rf"(?m)^{re.escape(device[0])}\s.*$", " ".join(opened), block)
    if count != 1:
        raise BenchError(f"could not rewrite the follower {device[0]}")
    lines = block.splitlines()
    lines[-1:-1] = [
        f"lbreak {gate} {LOOP_NODE} 1g",
        f"cbreak inject {LOOP_NODE} 1",
        "vinject inject VSS dc 0 ac 1",
    ]
    return text[:match.start()] + "\n".join(lines) + text[match.end():], gate.lower()


def vbp_gates(text, top="wake_rx", net="VBP"):
    """Number of transistor gates on net of the top cell, through every level below it."""
    cells = subcircuits(text)

    def count(cell, net):
        lines = cells[cell][1]
        total = 0
        for words in lines:
            if words[0][0] not in "xX":
                continue
            nodes = [word for word in words[1:] if "=" not in word]
            name = nodes[-1].lower()
            if name.startswith(("sky130_fd_pr__nfet", "sky130_fd_pr__pfet")):
                total += nodes[1].upper() == net
            elif name in cells:
                inner = cells[name][0]
                total += sum(count(name, inner[index]) for index, node in enumerate(nodes[:-1]) if node.upper() == net)
        return total

    if top not in cells:
        raise BenchError(f"no .subckt {top}")
    return count(top, net)


def deck(header, netlist, root, vdd, gate):
    return f"""* bias: vbp loop gain in the receiver, loop opened at the follower gate
.include "{header}"
.include "{netlist}"
.include "{root}/spice/wake_rx.spice"
.include "{root}/benches/board.spice"

* supply and reference
vdd vdd 0 {vdd}
iref vdd ibias 1u

* sequencer outputs held at code 16, calibration off
vcal cal_d 0 0
vd4 d4_d 0 {vdd}
vd3 d3_d 0 0
vd2 d2_d 0 0
vd1 d1_d 0 0
vd0 d0_d 0 0

* receiver macro on its application circuit
vant ant 0 0
xboard ant rfin board
xrx vdd 0 rfin ibias cal_d d4_d d3_d d2_d d1_d d0_d dout wake_rx
cdout dout 0 20f

* scal on-resistance at the real vb, on a copy of the bias with its own supply
* the test current circulates from vb through the source and back through scal
vdds vdds 0 {vdd}
irefs vdds ibiass 1u
xbiass ibiass vbs vbns vbps vdds 0 bias_gen
xscal gscal vbs vbps calhi vdds 0 rbgs gate_bias
itest vbs gscal 10u
vcalhi calhi 0 {vdd}

.control
set num_threads=1
save xrx.vb xrx.vbn xrx.vbp xrx.xbias.{gate} xrx.xbias.{LOOP_NODE.lower()} gscal vbs
op
print v(xrx.vb) v(xrx.vbn) v(xrx.vbp) v(xrx.xbias.{gate})
let vb_v = v(xrx.vb)
let vbn_v = v(xrx.vbn)
let vbp_v = v(xrx.vbp)
echo vb_v = $&vb_v
echo vbn_v = $&vbn_v
echo vbp_v = $&vbp_v
let scal_ohm = (v(gscal) - v(vbs))/10u
echo scal_ohm = $&scal_ohm

ac dec 40 10 100meg
let loop = -v(xrx.xbias.{gate})/v(xrx.xbias.{LOOP_NODE.lower()})
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ugf_hz when loop_db=0
meas ac phase_ugf find loop_phase at=ugf_hz
meas ac loop_gain_10hz_db find loop_db at=10
let phase_margin_deg = 180 + phase_ugf
echo phase_margin_deg = $&phase_margin_deg

* follower and vbp load alone
let follower_db = db(v(xrx.vbp)/v(xrx.xbias.{LOOP_NODE.lower()}))
meas ac follower_low_db find follower_db at=10
let follower_cut_db = follower_low_db - 3
meas ac follower_pole_hz when follower_db=$&follower_cut_db fall=1
.endc
.end
"""


FIGURES = ["phase_margin_deg", "ugf_hz", "loop_gain_10hz_db", "follower_pole_hz", "vb_v", "vbn_v", "vbp_v", "scal_ohm"]


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    opened, gate = open_loop(text)
    gates = vbp_gates(opened + (root / "spice" / "wake_rx.spice").read_text())
    (folder / "bias_open.spice").write_text(opened)
    (folder / "bias.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], folder / "bias_open.spice", root, vdd, gate))
    done = subprocess.run(["ngspice", "-b", "bias.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "bias.log").write_text(log)
    if done.returncode or re.search(r"(?m)^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small", log):
        raise BenchError(f"ngspice failed (exit {done.returncode}); see {folder / 'bias.log'}")
    values = read_values(log)
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    for name in FIGURES:
        print(f"{name} = {values[name]:.6g}")
    print(f"vbp_gates = {gates}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError) as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        sys.exit(1)
