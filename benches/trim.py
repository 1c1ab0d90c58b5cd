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

CODES = 32
STEP = 4e-6
MARGIN = 1
PRF_DBM = -55.0
CLOCK_START = 3e-6
RESET_RELEASE = 4e-6
REQUEST = 100e-6
FORCE_START = 173e-6
SWEEP_HIGH = FORCE_START
SWEEP_LOW = SWEEP_HIGH + CODES * STEP
FIXED_START = SWEEP_LOW + CODES * STEP
FIXED_CODE = 16
RELEASE = FIXED_START + 6e-6
CARRIER_START = RELEASE + 6e-6
CARRIER_PERIOD = 1 / 2.45e9
CARRIER_SETTLE = 10 * CARRIER_PERIOD
AVERAGED = 50 * CARRIER_PERIOD
STOP = CARRIER_START + CARRIER_SETTLE + AVERAGED + 1e-9
SETTLED = 0.1e-6
MSB_DECISION = 19.4e-6
MSB_UNITS = 16
FIXED_TOLERANCE_LSB = 0.05


class BenchError(Exception):
    pass


def emf_peak(prf_dbm, resistance=25.0):
    """Peak EMF of a source that delivers prf_dbm into a matched load."""
    return math.sqrt(8 * resistance * 1e-3 * 10 ** (prf_dbm / 10))


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value}" for time, value in points) + ")"


def steps(levels, start, edge=5e-9):
    """PWL points of a signal that holds levels[k] from start + k*STEP."""
    points = [(0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            time = start + index * STEP
            points += [(time, levels[index - 1]), (time + edge, levels[index])]
    return points


def force_sources(vdd):
    """FORCE, FORCE_CAL and FORCE_CODE as PWL sources over the sweeps and the fixed-code part."""
    codes = list(range(CODES)) * 2 + [FIXED_CODE]
    cal = [1] * CODES + [0] * CODES + [1]
    lines = []
    force = [(0, 0), (FORCE_START - 5e-9, 0), (FORCE_START, vdd), (RELEASE, vdd), (RELEASE + 5e-9, 0)]
    lines.append(f"vforce force 0 {pwl(force)}")
    cal_points = [(time, level * vdd) for time, level in steps(cal, SWEEP_HIGH)]
    lines.append(f"vforcecal forcecal 0 {pwl(cal_points)}")
    for bit in range(5):
        levels = [(code >> bit) & 1 for code in codes]
        lines.append(f"vforce{bit} forcecode{bit} 0 {pwl([(time, level * vdd) for time, level in steps(levels, SWEEP_HIGH)])}")
    return lines


def subcircuit(text, name):
    """Element lines of one .subckt, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b[^\n]*\n(.*?)^\.ends", text)
    if not match:
        raise BenchError(f"the netlist has no .subckt {name}")
    return [line.split() for line in match[1].splitlines() if line.strip() and line[0] not in "*."]


def probes(text):
    """ngspice names of the detector's drain current and of the MSB unit sinks' currents."""
    model = "msky130_fd_pr__nfet_01v8"
    core = [words for words in subcircuit(text, "det_core") if words[1:3] == ["XS", "GS"]]
    if len(core) != 1:
        raise BenchError("det_core has no single device from XS to GS")
    dac = subcircuit(text, "trim_dac")
    switch = [words for words in dac if words[1:3] == ["XR", "D4"]]
    if len(switch) != 1:
        raise BenchError("trim_dac has no single MSB switch from XR gated by D4")
    units = [words for words in dac if words[1] == switch[0][3]]
    if len(units) != MSB_UNITS:
        raise BenchError(f"trim_dac has {len(units)} MSB unit sinks, not {MSB_UNITS}")
    detector = f"@m.xrx.xcore.{core[0][0].lower()}.{model}[id]"
    sinks = [f"@m.xrx.xdac.{words[0].lower()}.{model}[id]" for words in units]
    return detector, sinks


def deck(header, netlist, root, vdd, detector, sinks):
    sample = lambda start, index: start + (index + 1) * STEP - SETTLED
    quiet = (CARRIER_START - AVERAGED, CARRIER_START)
    loud = (CARRIER_START + CARRIER_SETTLE, CARRIER_START + CARRIER_SETTLE + AVERAGED)
    saved = " ".join(["v(xrx.yr)", "v(xrx.ys)", "v(dout)", "v(ready)", *(f"v(d{bit}_d)" for bit in range(5)), detector, *sinks])
    control = [f"save {saved}", "tran 2n {:.9g} 0 20n".format(STOP), "let diff = v(xrx.yr) - v(xrx.ys)"]
    for name, start in (("hi", SWEEP_HIGH), ("lo", SWEEP_LOW)):
        for code in range(CODES):
            time = sample(start, code)
            control.append(f"meas tran d{name}{code:02d} find diff at={time:.9g}")
            control.append(f"meas tran c{name}{code:02d} find v(dout) at={time:.9g}")
    control += [
        "meas tran tmsb when v(d4_d)={:.6g} rise=1".format(vdd / 2),
        "let tfix = tmsb + {:.9g}".format(MSB_DECISION),
        "meas tran dcal find diff at=$&tfix",
        f"meas tran dfix find diff at={RELEASE - SETTLED:.9g}",
        f"meas tran iquiet avg {detector} from={quiet[0]:.9g} to={quiet[1]:.9g}",
        f"meas tran iloud avg {detector} from={loud[0]:.9g} to={loud[1]:.9g}",
        "let isinks = " + " + ".join(sinks),
        f"meas tran imsb avg isinks from={quiet[0]:.9g} to={quiet[1]:.9g}",
        f"meas tran ready find v(ready) at={FORCE_START - 1e-6:.9g}",
    ]
    control += [f"meas tran bit{bit} find v(d{bit}_d) at={FORCE_START - 1e-6:.9g}" for bit in range(5)]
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
        "* supply ramp and reference",
        f"vdd vdd 0 pwl(0 0 2u {vdd})",
        "iref vdd ibias 1u",
        "",
        "* carrier at the sensitivity limit, after the sweeps",
        f"venv env 0 {pwl([(0, 0), (CARRIER_START, 0), (CARRIER_START + 2e-9, 1)])}",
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
        "* sequencer with forcing, through d_cosim",
        f".model tolog adc_bridge(in_low={0.3 * vdd:.6g} in_high={0.7 * vdd:.6g} rise_delay=1n fall_delay=1n)",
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


COSIM_LINES = """ain [clk rst_n wake_cal test margin2 margin1 margin0 dout force forcecal forcecode4 forcecode3 forcecode2 forcecode1 forcecode0]
+ [dclk drst dwake dtest dm2 dm1 dm0 dcomp dforce dfcal dfc4 dfc3 dfc2 dfc1 dfc0] tolog
aseq [dclk drst dwake dtest dm2 dm1 dm0 dcomp dforce dfcal dfc4 dfc3 dfc2 dfc1 dfc0] [dcal dd4 dd3 dd2 dd1 dd0 dready dso] sequencer
aout [dcal dd4 dd3 dd2 dd1 dd0 dready dso] [cal_d d4_d d3_d d2_d d1_d d0_d ready so] toana"""


VALUE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\b", re.I)


def read_values(text):
    """{name: value} of the 'name = number' lines of an ngspice log. A failed measure raises."""
    failed = re.findall(r"(?im)^\s*(?:error: measure\s+(\S+)|meas\w*\s+\w+\s+(\S+).*failed)", text)
    if failed:
        names = sorted({one or two for one, two in failed})
        raise BenchError(f"measures failed: {', '.join(names)}")
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    return values


def series(values, prefix):
    try:
        return np.array([values[f"{prefix}{code:02d}"] for code in range(CODES)])
    except KeyError as missing:
        raise BenchError(f"no value for {missing.args[0]}") from None


def comparator_threshold(points):
    """The YR - YS at which DOUT falls, bracketed by decisions.

    points: (yr_minus_ys, dout_high) pairs. DOUT is high below the threshold.
    Returns (threshold, bracket width); a negative width means the decisions overlap.
    """
    high = [level for level, decision in points if decision]
    low = [level for level, decision in points if not decision]
    if not high or not low:
        raise BenchError("the comparator never changed its decision in the sweeps")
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
    """The smallest code whose decision is low, or the code past the end."""
    for code, decision in enumerate(decisions):
        if not decision:
            return code
    return len(decisions)


def code_of(bits, vdd):
    return sum(1 << index for index, volts in enumerate(bits) if volts > vdd / 2)


def figures(values, vdd):
    high, low = series(values, "dhi"), series(values, "dlo")
    high_decisions = series(values, "chi") > vdd / 2
    low_decisions = series(values, "clo") > vdd / 2

    threshold, bracket = comparator_threshold(list(zip(high, high_decisions)) + list(zip(low, low_decisions)))
    no_input = crossing(low, threshold)
    lsb = lsb_volts(low, no_input)

    code = code_of([values[f"bit{bit}"] for bit in range(5)], vdd)
    trip = code - MARGIN
    sweep_trip = first_low(high_decisions)

    fixed = [values["dcal"], values["dfix"], high[FIXED_CODE]]
    spread = (max(fixed) - min(fixed)) / lsb
    lsb_current = values["imsb"] / MSB_UNITS
    signal = (values["iloud"] - values["iquiet"]) / lsb_current
    floor_margin = code - no_input
    return {
        "floor_margin_lsb": floor_margin,
        "signal_margin_lsb": signal - floor_margin,
        "sar_error_lsb": trip - sweep_trip,
        "threshold_code": code,
        "sweep_trip_code": sweep_trip,
        "no_input_trip_code": no_input,
        "signal_lsb": signal,
        "lsb_mv": lsb * 1e3,
        "lsb_na": lsb_current * 1e9,
        "signal_na": (values["iloud"] - values["iquiet"]) * 1e9,
        "comparator_threshold_mv": threshold * 1e3,
        "comparator_bracket_lsb": bracket / lsb,
        "fixed_code_spread_lsb": spread,
        "ready": float(values["ready"] > vdd / 2),
    }


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    detector, sinks = probes(Path(netlist).read_text())
    text = deck(os.environ["SIGNOFF_HEADER"], netlist, root, vdd, detector, sinks)
    (folder / "trim.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "trim.log").write_text(log)
    if done.returncode or re.search(r"(?m)^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small", log):
        raise BenchError(f"ngspice failed (exit {done.returncode}); see {folder / 'trim.log'}")
    result = figures(read_values(log), vdd)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if result["fixed_code_spread_lsb"] > FIXED_TOLERANCE_LSB:
        raise BenchError(f"the parts disagree by {result['fixed_code_spread_lsb']:.3g} LSB at code {FIXED_CODE}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
