"""Trim bench: self-calibration, slow DAC sweeps and a -55 dBm carrier on one die.

All parts run in one ngspice transient on one netlist, so one mismatch sample is one die.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.receiver import emf_peak, settled_signal  # noqa: E402
from spice_files import BenchError, read_values, subcircuit, subcircuits  # noqa: E402

CODES = 32
# the sweeps cover a window of codes around the trip that trim_cosim places, to keep the run short
WINDOW = 10
STEP = 4e-6
# the cal-low sweep gives only levels, which settle within 2.5 us now that the dac is cascoded
LOW_STEP = 2.5e-6
MARGIN = 1
# the calibration offset holds the first LSB of the margin, so the threshold code r + MARGIN stands MARGIN - 1
# codes above the trip code r + 1
THRESHOLD_ABOVE_TRIP = MARGIN - 1
PRF_DBM = -55.0
SCAL_PRF_DBM = -50.0
CLOCK_START = 3e-6
RESET_RELEASE = 4e-6
# The run starts from the operating point with the supply up, where the bias has already settled, so the
# request need not wait the 100 us after a supply ramp that the receive bench shows.
REQUEST = 10e-6
CLOCK_PERIOD = 1e-6
# the largest time step outside the carrier runs, where every node settles over microseconds
BASEBAND_STEP = 40e-9


def sequencer_parameter(name, root=Path(__file__).resolve().parent.parent):
    found = re.findall(rf"\bparameter int {name}\s*=\s*(\d+)", (root / "rtl" / "sar_sequencer.sv").read_text())
    if len(found) != 1:
        raise BenchError(f"rtl/sar_sequencer.sv sets {name} {len(found)} times, not once")
    return int(found[0])


def calibration_cycles(sar_samples, final_samples):
    """Cycles from a request to READY: 4 to the rise of CAL, 42 + 5S + 2F to its fall, and 8 more."""
    return 4 + 42 + 5 * sar_samples + 2 * final_samples + 8


READY_BY = REQUEST + calibration_cycles(sequencer_parameter("SAR_SAMPLES"),
                                        sequencer_parameter("FINAL_SAMPLES")) * CLOCK_PERIOD
FORCE_START = READY_BY + 15e-6
SWEEP_HIGH = FORCE_START
MIDDLE_START = SWEEP_HIGH + WINDOW * STEP
SWEEP_LOW = MIDDLE_START + STEP
FINE_START = SWEEP_LOW + WINDOW * LOW_STEP
FINE_CODE = 16
# servo slew in LSB per us: acquire, narrow, then track
FINE_SLEW = ((16e-6, 1.5), (8e-6, 0.3), (40e-6, 0.03))
FINE_AVERAGED = 24e-6
FIXED_START = FINE_START + sum(time for time, _ in FINE_SLEW)
FIXED_CODE = 16
FIXED_SETTLE = 8e-6
CARRIER_PERIOD = 1 / 2.45e9
CARRIER_SETTLE = 10 * CARRIER_PERIOD
AVERAGED = 50 * CARRIER_PERIOD
# the tank rings up over about 11 cycles and moves the gates' charge meanwhile, so the signal waits longer
SIGNAL_SETTLE = 60 * CARRIER_PERIOD
SIGNAL_AVERAGED = 100 * CARRIER_PERIOD
SCAL_START = FIXED_START + FIXED_SETTLE
RELEASE = SCAL_START + 2e-6
CARRIER_START = RELEASE + 6e-6
STOP = CARRIER_START + SIGNAL_SETTLE + SIGNAL_AVERAGED + 1e-9
SETTLED = 0.1e-6
GATE_WINDOW = 1e-6
# code 16 stays from the rise of CAL until the first SAR decision at 22 cycles, and is first sampled at 19.5
MSB_DECISION = 19.4e-6
FIXED_TOLERANCE_LSB = 0.05


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value}" for time, value in points) + ")"


def steps(segments, edge=5e-9):
    """PWL points of a signal that holds each (start, level) of segments from its start."""
    points = [(0, segments[0][1])]
    for (_, before), (time, level) in zip(segments, segments[1:]):
        if level != before:
            points += [(time, before), (time + edge, level)]
    return points


def forced_parts():
    """(start, code, cal, window) of each forced part.

    The two sweeps give codes within the window; between them the fixed code is read once more, and the fine
    part and the fixed-code part follow.
    """
    parts = [(SWEEP_HIGH + index * STEP, index, 1, 1) for index in range(WINDOW)]
    parts += [(MIDDLE_START, FIXED_CODE, 1, 0)]
    parts += [(SWEEP_LOW + index * LOW_STEP, index, 0, 1) for index in range(WINDOW)]
    return parts + [(FINE_START, FINE_CODE, 0, 0), (FIXED_START, FIXED_CODE, 1, 0)]


def force_sources(vdd):
    """FORCE, FORCE_WINDOW, FORCE_CAL and FORCE_CODE as PWL sources over the forced parts."""
    parts = forced_parts()
    lines = []
    force = [(0, 0), (FORCE_START - 5e-9, 0), (FORCE_START, vdd), (RELEASE, vdd), (RELEASE + 5e-9, 0)]
    lines.append(f"vforce force 0 {pwl(force)}")
    for name, column in (("window", 3), ("cal", 2)):
        points = [(time, level * vdd) for time, level in steps([(part[0], part[column]) for part in parts])]
        lines.append(f"vforce{name} force{name} 0 {pwl(points)}")
    for bit in range(5):
        levels = [(start, (code >> bit) & 1) for start, code, _, _ in parts]
        lines.append(f"vforce{bit} forcecode{bit} 0 {pwl([(time, level * vdd) for time, level in steps(levels)])}")
    return lines


def servo_sources(unit, gate):
    """A test current into XR that integrates DOUT, so YR - YS dithers about the comparator's trip.

    unit: the words of one DAC unit sink, and gate: the ngspice name of its gate net. A copy of the unit on
    that gate gives the test current its scale, so the servo's state is in LSB and its slew is the same
    fraction of an LSB at every corner.
    """
    points, time = [(0, 0), (FINE_START, 0)], FINE_START
    for length, slew in FINE_SLEW:
        points += [(time + 5e-9, slew), (time + length, slew)]
        time += length
    points += [(time + 5e-9, 0)]
    enable = [(0, 0), (FINE_START - 5e-9, 0), (FINE_START, 1), (time, 1), (time + 5e-9, 0)]
    model = unit[5]
    sizes = " ".join(word for word in unit[6:] if "=" in word and not word.lower().startswith(("mult=", "m=")))
    return [
        f"vslew slew 0 {pwl(points)}",
        f"vfine fine 0 {pwl(enable)}",
        "bservo 0 servo i=v(slew)*tanh(20*(v(dout)-v(vdd)/2))",
        "cservo servo 0 1u",
        "rservo servo 0 1e15",
        "vunit unitd 0 0.45",
        f"xunit unitd {gate} 0 0 {model} {sizes}",
        "btest xrx.xr 0 i=-v(fine)*v(servo)*i(vunit)",
    ]


def device(cell, words, model):
    return f"@m.xrx.{cell}.{words[0].lower()}.{model}"


def top_net(top, instance, ports, net):
    """The ngspice name of a subcircuit's net in the receiver: the top level's net where it is a port."""
    if net.upper() not in ports:
        return f"xrx.{instance}.{net.lower()}"
    lines = [line.split() for line in top.splitlines() if line.split()[:1] == [instance]]
    if len(lines) != 1 or len(lines[0]) != len(ports) + 2:
        raise BenchError(f"the top level has no single {instance} with {len(ports)} ports")
    return f"xrx.{lines[0][1 + ports.index(net.upper())].lower()}"


def steered(dac, output, control):
    """The sinks of one steered current: the devices below the switch from output gated by control.

    The current is read from the cascode where there is one, otherwise from the unit sinks. Returns the words of
    those devices and of the units below them.
    """
    switch = [words for words in dac if words[1] == output and words[2] == control]
    if len(switch) != 1:
        raise BenchError(f"trim_dac has no single switch from {output} gated by {control}")
    top = switch[0][3]
    gates = {words[2] for words in dac if words[3] == top and words[1] in (output, "VDD")}
    below = [words for words in dac if words[1] == top and words[2] not in gates]
    units = below
    if len(below) == 1:
        units = [words for words in dac if words[1] == below[0][3]]
    return below, units


def probes(text, receiver=""):
    """ngspice names of the detector, of Rb and of each DAC bit's current, and the words of one DAC unit.

    receiver: the top level, which names the DAC's gate net where it is a port of the DAC.
    """
    model = "msky130_fd_pr__nfet_01v8"
    # a drawn detector's fingers share their drain, so half of them list XS as their source;
    # ngspice gives a bsim4 device's id in its forward direction, so every finger adds
    core = [words for words in subcircuit(text, "det_core") if words[2] == "GS" and "XS" in (words[1], words[3])]
    core.sort(key=lambda words: words[1] != "XS")
    if not core or core[0][1] != "XS":
        raise BenchError("det_core has no device from XS to GS")
    bias = [words for words in subcircuit(text, "gate_bias")
            if {words[1].upper(), words[3].upper()} == {"G", "VB"} and words[2].upper() == "RB_GATE"]
    if len(bias) != 1:
        raise BenchError(f"gate_bias has {len(bias)} devices from G to VB gated by RB_GATE, not one Rb")
    dac = subcircuit(text, "trim_dac")
    dac_ports = subcircuits(text)["trim_dac"][0]
    bits = []
    for bit in range(5):
        below, units = steered(dac, "XR", f"D{bit}")
        if len(units) != 1 << bit:
            raise BenchError(f"trim_dac has {len(units)} unit sinks on bit {bit}, not {1 << bit}")
        bits.append([device("xdac", words, model) + "[id]" for words in below])
        if bit == 4:
            unit = units[0]
    detector = [device("xcore", words, model) + "[id]" for words in core]
    return {
        "detector": detector,
        "bits": bits,
        "gm": device("xcore", core[0], model) + "[gm]",
        "fingers": len(core),
        "rb": device("xgate", bias[0], model) + "[gds]",
        "unit": unit,
        "unit_gate": top_net(receiver, "xdac", dac_ports, unit[2]),
    }


def deck(header, netlist, root, vdd, probe):
    sample = {"hi": lambda index: SWEEP_HIGH + (index + 1) * STEP - SETTLED,
              "lo": lambda index: SWEEP_LOW + (index + 1) * LOW_STEP - SETTLED}
    quiet = (CARRIER_START - AVERAGED, CARRIER_START)
    loud = (CARRIER_START + SIGNAL_SETTLE, CARRIER_START + SIGNAL_SETTLE + SIGNAL_AVERAGED)
    scal_quiet = (SCAL_START - AVERAGED, SCAL_START)
    scal_loud = (SCAL_START + CARRIER_SETTLE, SCAL_START + CARRIER_SETTLE + AVERAGED)
    fine = (FIXED_START - FINE_AVERAGED, FIXED_START)
    detector = " + ".join(probe["detector"])
    saved = " ".join(["v(xrx.yr)", "v(xrx.ys)", "v(dout)", "v(ready)", "v(cal_d)", "v(rfin)", "v(xrx.vb)",
                      "i(v.xboard.vblock)", *(f"v(d{bit}_d)" for bit in range(5)),
                      *probe["detector"], *sum(probe["bits"], []), probe["gm"], probe["rb"]])
    control = [f"save {saved}", f"tran 2n {STOP:.9g} 0 {BASEBAND_STEP:.6g}", "let diff = v(xrx.yr) - v(xrx.ys)",
               "let gate = v(rfin) - v(xrx.vb)", f"let idet = {detector}"]
    # steered currents flow whichever way their switches point, so each bit is read once, without a carrier
    for bit, sinks in enumerate(probe["bits"]):
        control.append(f"let ibit{bit}sum = " + " + ".join(sinks))
        control.append(f"meas tran ibit{bit} avg ibit{bit}sum from={quiet[0]:.9g} to={quiet[1]:.9g}")
    for name in ("hi", "lo"):
        for index in range(WINDOW):
            time = sample[name](index)
            control.append(f"meas tran d{name}{index:02d} find diff at={time:.9g}")
            control.append(f"meas tran c{name}{index:02d} find v(dout) at={time:.9g}")
    control += [f"meas tran wfirst{bit} find v(d{bit}_d) at={sample['hi'](0):.9g}" for bit in range(5)]
    control += [f"meas tran wlast{bit} find v(d{bit}_d) at={sample['lo'](WINDOW - 1):.9g}" for bit in range(5)]
    control += [
        f"meas tran dmid find diff at={SWEEP_LOW - SETTLED:.9g}",
        "meas tran tmsb when v(d4_d)={:.6g} rise=1".format(vdd / 2),
        "let tfix = tmsb + {:.9g}".format(MSB_DECISION),
        "meas tran dcal find diff at=$&tfix",
        f"meas tran dfix find diff at={SCAL_START - SETTLED:.9g}",
        f"meas tran dfine avg diff from={fine[0]:.9g} to={fine[1]:.9g}",
        f"meas tran fine_low min diff from={fine[0]:.9g} to={fine[1]:.9g}",
        f"meas tran fine_high max diff from={fine[0]:.9g} to={fine[1]:.9g}",
        f"meas tran iquiet avg idet from={quiet[0]:.9g} to={quiet[1]:.9g}",
        f"meas tran iloud avg idet from={loud[0]:.9g} to={loud[1]:.9g}",
        f"meas tran iboard avg i(v.xboard.vblock) from={loud[0]:.9g} to={loud[1]:.9g}",
        f"meas tran vbquiet avg v(xrx.vb) from={quiet[0]:.9g} to={quiet[1]:.9g}",
        f"meas tran vbloud avg v(xrx.vb) from={loud[0]:.9g} to={loud[1]:.9g}",
        f"meas tran gm avg {probe['gm']} from={quiet[0]:.9g} to={quiet[1]:.9g}",
        f"meas tran grb avg {probe['rb']} from={quiet[0]:.9g} to={quiet[1]:.9g}",
        f"meas tran iscalquiet avg idet from={scal_quiet[0]:.9g} to={scal_quiet[1]:.9g}",
        f"meas tran iscalloud avg idet from={scal_loud[0]:.9g} to={scal_loud[1]:.9g}",
        "* a measure named ready would hide the node's own vector from the ones after it",
        f"meas tran readyend find v(ready) at={FORCE_START - 1e-6:.9g}",
        "* a die out of the dac range never raises ready, and still prints its other figures",
        f"if readyend > {vdd / 2:.6g}",
        "  meas tran tcalfall when v(cal_d)={:.6g} fall=1".format(vdd / 2),
        "  meas tran tready when v(ready)={:.6g} rise=1".format(vdd / 2),
        "  let tbefore = tcalfall - {:.9g}".format(GATE_WINDOW),
        "  let tafter = tready + {:.9g}".format(GATE_WINDOW),
        "  meas tran gatecal avg gate from=$&tbefore to=$&tcalfall",
        "  meas tran gateready avg gate from=$&tready to=$&tafter",
        "end",
    ]
    control += [f"meas tran bit{bit} find v(d{bit}_d) at={FORCE_START - 1e-6:.9g}" for bit in range(5)]
    envelope = [(0, 0), (SCAL_START, 0), (SCAL_START + 2e-9, 10 ** ((SCAL_PRF_DBM - PRF_DBM) / 20)),
                (scal_loud[1], 10 ** ((SCAL_PRF_DBM - PRF_DBM) / 20)), (scal_loud[1] + 2e-9, 0),
                (CARRIER_START, 0), (CARRIER_START + 2e-9, 1)]
    emf = emf_peak(PRF_DBM)
    lines = [
        "* trim bench",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{root}/spice/wake_rx.spice"',
        f'.include "{root}/benches/board.spice"',
        "",
        "* the default reltol leaves YR - YS uncertain by about a quarter of an LSB",
        ".options reltol=1e-4",
        "",
        "* supply and reference",
        f"vdd vdd 0 {vdd}",
        "iref vdd ibias 1u",
        "",
        "* -50 dbm with scal closed, then the sensitivity limit after release",
        f"venv env 0 {pwl(envelope)}",
        f"bemf ant 0 v={emf:.6g}*v(env)*sin(2*pi*2.45g*time)",
        "xboard ant rfin board",
        "",
        "* control pins, 1 mhz clock",
        f"vclk clk 0 pulse(0 {vdd} {CLOCK_START:.9g} 5n 5n 495n 1u)",
        f"vrst rst_n 0 {pwl([(0, 0), (RESET_RELEASE, 0), (RESET_RELEASE + 5e-9, vdd)])}",
        f"vwake wake_cal 0 {pwl([(0, 0), (REQUEST, 0), (REQUEST + 5e-9, vdd)])}",
        "vtest test 0 0",
        "vm2 margin2 0 0",
        "vm1 margin1 0 0",
        f"vm0 margin0 0 {vdd if MARGIN & 1 else 0}",
        *force_sources(vdd),
        "",
        "* fine no-input level",
        *servo_sources(probe["unit"], probe["unit_gate"]),
        "",
        "* sequencer with forcing, through d_cosim",
        "* the sequencer sees dout switch at half the supply, where the sweeps read it",
        f".model tolog adc_bridge(in_low={0.49 * vdd:.6g} in_high={0.51 * vdd:.6g} rise_delay=1n fall_delay=1n)",
        f".model toana dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2:.6g} t_rise=2n t_fall=2n)",
        f'.model sequencer d_cosim simulation="{root}/build/cosim/trim_cosim.so"',
        COSIM_LINES,
        "",
        "* receiver macro",
        "xrx vdd 0 rfin ibias cal_d d4_d d3_d d2_d d1_d d0_d dout wake_rx",
        "cdout dout 0 20f",
        "",
        ".control",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


COSIM_LINES = """ain [clk rst_n wake_cal test margin2 margin1 margin0 dout force forcewindow forcecal
+ forcecode4 forcecode3 forcecode2 forcecode1 forcecode0]
+ [dclk drst dwake dtest dm2 dm1 dm0 dcomp dforce dfwin dfcal dfc4 dfc3 dfc2 dfc1 dfc0] tolog
aseq [dclk drst dwake dtest dm2 dm1 dm0 dcomp dforce dfwin dfcal dfc4 dfc3 dfc2 dfc1 dfc0]
+ [dcal dd4 dd3 dd2 dd1 dd0 dready dso] sequencer
aout [dcal dd4 dd3 dd2 dd1 dd0 dready dso] [cal_d d4_d d3_d d2_d d1_d d0_d ready so] toana"""


def series(values, prefix):
    try:
        return np.array([values[f"{prefix}{index:02d}"] for index in range(WINDOW)])
    except KeyError as missing:
        raise BenchError(f"no value for {missing.args[0]}") from None


def comparator_threshold(points):
    """The YR - YS at which DOUT falls, bracketed by decisions.

    points: (yr_minus_ys, dout_high) pairs. DOUT is high below the threshold.
    Returns (threshold, bracket width); a negative width means the decisions overlap.
    Both are nan when the comparator never changed its decision.
    """
    high = [level for level, decision in points if decision]
    low = [level for level, decision in points if not decision]
    if not high or not low:
        return math.nan, math.nan
    below, above = max(high), min(low)
    return (below + above) / 2, above - below


def crossing(levels, threshold):
    """Fractional code at which levels (rising with code) reach threshold, by linear interpolation."""
    levels = np.asarray(levels, dtype=float)
    if not np.all(np.diff(levels) > 0):
        raise BenchError("YR - YS does not rise with the code")
    if threshold <= levels[0]:
        slope = levels[1] - levels[0]
        return (threshold - levels[0]) / slope
    if threshold >= levels[-1]:
        slope = levels[-1] - levels[-2]
        return len(levels) - 1 + (threshold - levels[-1]) / slope
    upper = int(np.searchsorted(levels, threshold))
    lower = upper - 1
    return lower + (threshold - levels[lower]) / (levels[upper] - levels[lower])


def lsb_volts(levels, around):
    """Mean step of levels over the five steps nearest the code around."""
    first = int(min(max(round(around) - 3, 0), len(levels) - 6))
    return float(np.mean(np.diff(levels[first:first + 6])))


def first_low(decisions):
    """The index of the first low decision, or the index past the end."""
    for code, decision in enumerate(decisions):
        if not decision:
            return code
    return len(decisions)


def code_of(bits, vdd):
    return sum(1 << index for index, volts in enumerate(bits) if volts > vdd / 2)


def window_of(values, vdd):
    """Lowest code of the sweep window, as the DAC pins read at its first and last parts."""
    try:
        first = code_of([values[f"wfirst{bit}"] for bit in range(5)], vdd)
        last = code_of([values[f"wlast{bit}"] for bit in range(5)], vdd)
    except KeyError as missing:
        raise BenchError(f"no value for {missing.args[0]}") from None
    if last != first + WINDOW - 1:
        raise BenchError(f"the sweep window runs from code {first} to {last}, not over {WINDOW} codes")
    return first


def dac_currents(weights, codes):
    """The DAC's current at each code, from the currents of its five bits."""
    codes = np.asarray(codes)
    return sum(weight * ((codes >> bit) & 1) for bit, weight in enumerate(weights))


def transimpedance(levels, currents):
    """Slope of YR - YS against the DAC's current, by least squares, and the largest residual in volts."""
    slope, intercept = np.polyfit(currents, levels, 1)
    if not slope > 0:
        raise BenchError("YR - YS does not rise with the DAC's current")
    return slope, float(np.max(np.abs(levels - (slope * np.asarray(currents) + intercept))))


def least_margins(weights, offset, above_trip):
    """The least height of the threshold above the no-input level at each trip code, in the weights' unit.

    The trip code c is the lowest whose current reaches the no-input level plus the calibration offset, and the
    threshold code stands above_trip codes higher, so the threshold is least above the floor, by
    I(c + above_trip) - I(c) + offset, when the no-input level lies just one offset below I(c). Returns
    {threshold code: least height} for trip codes 1 to 31 - above_trip.
    """
    codes = np.arange(1, CODES - above_trip)
    heights = dac_currents(weights, codes + above_trip) - dac_currents(weights, codes) + offset
    return dict(zip((codes + above_trip).tolist(), heights.tolist()))


def figures(values, vdd, fingers=1):
    lowest = window_of(values, vdd)
    high, low = series(values, "dhi"), series(values, "dlo")
    high_decisions = series(values, "chi") > vdd / 2
    low_decisions = series(values, "clo") > vdd / 2

    bracketed, bracket = comparator_threshold(list(zip(high, high_decisions)) + list(zip(low, low_decisions)))
    threshold = values["dfine"]
    # a level outside the window is extrapolated with the step at its edge
    no_input = lowest + crossing(low, threshold)
    lsb = lsb_volts(low, no_input - lowest)
    if not math.isnan(bracketed):
        outside = max(0.0, abs(threshold - bracketed) - abs(bracket) / 2) / lsb
    else:
        outside = math.nan

    code = code_of([values[f"bit{bit}"] for bit in range(5)], vdd)
    trip = code - THRESHOLD_ABOVE_TRIP
    first = first_low(high_decisions)
    sweep_trip = lowest + first
    inside = (0 < first < WINDOW) or (first == 0 and lowest == 0) or (first == WINDOW and lowest + WINDOW == CODES)

    fixed = [values["dcal"], values["dmid"], values["dfix"]]
    spread = (max(fixed) - min(fixed)) / lsb

    # the threshold's height above the no-input level in current, through the window's own transimpedance
    weights = [values[f"ibit{bit}"] for bit in range(5)]
    lsb_current = sum(weights) / (CODES - 1)
    slope, residual = transimpedance(low, dac_currents(weights, lowest + np.arange(WINDOW)))
    if not 0 <= code - lowest < WINDOW:
        raise BenchError(f"the threshold code {code} lies outside the sweep window from code {lowest}")
    floor_margin = (low[code - lowest] - threshold) / slope / lsb_current
    # the step into each code c is steps[c - 1]
    steps = np.diff(dac_currents(weights, np.arange(CODES))) / lsb_current
    offset = float(np.mean(low - high)) / slope / lsb_current
    least = least_margins(np.asarray(weights) / lsb_current, offset, THRESHOLD_ABOVE_TRIP)

    direct = values["iloud"] - values["iquiet"]
    gm = values["gm"] * fingers
    settled = settled_signal(direct, values["vbloud"] - values["vbquiet"], values["iboard"], gm, values["grb"])
    signal = settled / lsb_current
    return {
        "floor_margin_lsb": floor_margin,
        "threshold_step_lsb": steps[code - 1] if code else math.nan,
        "carry_16_step_lsb": steps[15],
        "carry_24_step_lsb": steps[23],
        "carry_16_least_margin_lsb": least[16],
        "carry_24_least_margin_lsb": least[24],
        "least_floor_margin_lsb": min(least.values()),
        "calibration_offset_lsb": offset,
        "transimpedance_residual_lsb": residual / slope / lsb_current,
        "signal_margin_lsb": signal - floor_margin,
        "sar_error_lsb": trip - sweep_trip,
        "threshold_code": code,
        "sweep_trip_code": sweep_trip,
        "window_code": lowest,
        "no_input_trip_code": no_input,
        "signal_lsb": signal,
        "lsb_mv": lsb * 1e3,
        "lsb_na": lsb_current * 1e9,
        "signal_na": settled * 1e9,
        "direct_signal_na": direct * 1e9,
        "rb_ohm": 1 / values["grb"],
        "comparator_threshold_mv": threshold * 1e3,
        "comparator_dither_lsb": (values["fine_high"] - values["fine_low"]) / lsb,
        "comparator_bracket_lsb": bracket / lsb,
        "fine_outside_bracket_lsb": outside,
        "fixed_code_spread_lsb": spread,
        "scal_carrier_lsb": (values["iscalloud"] - values["iscalquiet"]) / lsb_current,
        "scal_injection_lsb": (values["gateready"] - values["gatecal"]) * gm / lsb_current
        if "gateready" in values and "gatecal" in values else math.nan,
        "ready": float(values["readyend"] > vdd / 2),
        "trip_in_window": float(inside),
    }


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    probe = probes(Path(netlist).read_text(), (root / "spice" / "wake_rx.spice").read_text())
    text = deck(os.environ["SIGNOFF_HEADER"], netlist, root, vdd, probe)
    (folder / "trim.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "trim.log").write_text(log)
    if done.returncode or re.search(r"(?m)^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small", log):
        raise BenchError(f"ngspice failed (exit {done.returncode}); see {folder / 'trim.log'}")
    result = figures(read_values(log), vdd, probe["fingers"])
    for name, value in result.items():
        if not math.isnan(value):
            print(f"{name} = {value:.6g}")
    if result["fixed_code_spread_lsb"] > FIXED_TOLERANCE_LSB:
        raise BenchError(f"the parts disagree by {result['fixed_code_spread_lsb']:.3g} LSB at code {FIXED_CODE}")
    if not result["trip_in_window"]:
        raise BenchError(f"the sweep's trip lies beyond its window of codes {result['window_code']:.0f} and up")
    if not result["ready"]:
        raise BenchError("the sequencer flagged the die out of the DAC range, so READY stayed low")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
