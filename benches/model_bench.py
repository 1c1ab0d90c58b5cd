"""Model bench: block runs of the receiver at one corner, then the error and noise model.

One ngspice session holds the code and the calibration pins, finds the comparator's trip, the LSB and the
calibration offset by DC sweeps, the transimpedance by an AC run, the noise by .noise and the chain's response to
Rb's rectified current by a carrier-free transient at the highest trimmed threshold, then takes two short carrier
runs there: -55 dBm for the conversion, and a mark at the highest power checked against the transistors (-50 dBm)
that gives the conversion early in it and, at its end, the baseband step that the model is compared with. The model
states no error rate above that power.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import receiver
from noise import core_devices
from spice_files import BenchError, read_values
from trim import CARRIER_PERIOD, SIGNAL_AVERAGED, SIGNAL_SETTLE, THRESHOLD_ABOVE_TRIP, probes, pwl, sequencer_parameter

FREQUENCY = 1 / CARRIER_PERIOD
# the second carrier run is the step at the highest power checked against the transistors
POWERS = (-55.0, receiver.HIGHEST_CHECKED_DBM)
STRETCH_DBM = -62.0
CODE = 16
# the carrier starts at a zero crossing, since any other phase leaves a decaying offset current in the tank
# that the short window would read as Rb's rectified current
ON = 60 * CARRIER_PERIOD
MARK = 0.2e-6
# The whole chain's step at -50 dBm fell by 8% at ff, -20 C as the largest time step went from the
# simulator's own choice to a hundredth of a carrier period (12% at a two-hundredth), and the detector
# current by 3.5%, since the TIA's input capacitor integrates the carrier's current.
CARRIER_STEP = CARRIER_PERIOD / 100
# a baseband step at the sensitivity times the comparator, long enough for a slow corner or a faulty die
COMPARATOR_RUN = 8e-6
# the receive bench decides each bit 3.5 us after it starts
DECISION = 3.5e-6
LOW_FREQUENCY_HZ = 20e3
BAND_HZ = 500e3
# Rb's rectified current, drawn from VB into G without a carrier, about the shift of a -50 dBm mark; the chain's
# response to it is sampled finely where the trim bench's early window falls and then up to the decision
RECTIFIED = 30e-9
SHIFT_TIMES = tuple(round(index * 0.01e-6, 12) for index in range(1, 10)) + tuple(
    round(index * 0.05e-6, 12) for index in range(2, 81))
SHIFT_SETTLED = 14e-6


def final_samples(root):
    """Comparator samples in each final check of the calibration, from the sequencer's RTL."""
    return sequencer_parameter("FINAL_SAMPLES", root)


def tag(prf_dbm):
    """The suffix of the measures of one carrier run, 55 for -55 dBm."""
    return f"{-prf_dbm:.0f}"


def receiver_deck(header, netlist, root, vdd, probe, devices):
    """The whole receiver with the code held: trip, LSB, offset, transimpedance, noise, the comparator, the
    response to Rb's rectified current, the conversion at the two powers and the step at the higher."""
    half = f"{vdd / 2:.6g}"
    quiet = ON - 1e-9
    # the trim bench's windows, over which its estimate of the settled signal was checked
    early = (ON + SIGNAL_SETTLE, ON + SIGNAL_SETTLE + SIGNAL_AVERAGED)
    detector = " + ".join(probe["detector"])
    saved = " ".join(["v(xrx.yr)", "v(xrx.ys)", "v(rfin)", "v(xrx.vb)", "i(v.xboard.vblock)",
                      *probe["detector"], probe["gm"], probe["rb"]])

    def carrier(tag, stop):
        return [
            f"tran 2n {stop:.9g} 0 {CARRIER_STEP:.6g}",
            "let diff = v(xrx.ys) - v(xrx.yr)",
            f"let idet = {detector}",
            f"meas tran iquiet{tag} find idet at={quiet:.9g}",
            f"meas tran iloud{tag} avg idet from={early[0]:.9g} to={early[1]:.9g}",
            f"meas tran board{tag} avg i(v.xboard.vblock) from={early[0]:.9g} to={early[1]:.9g}",
            f"meas tran vbquiet{tag} find v(xrx.vb) at={quiet:.9g}",
            f"meas tran vbloud{tag} avg v(xrx.vb) from={early[0]:.9g} to={early[1]:.9g}",
            f"meas tran gm{tag} find {probe['gm']} at={quiet:.9g}",
            f"meas tran grb{tag} find {probe['rb']} at={quiet:.9g}",
            f"meas tran gatehigh{tag} max v(rfin) from={early[0]:.9g} to={early[1]:.9g}",
            f"meas tran gatelow{tag} min v(rfin) from={early[0]:.9g} to={early[1]:.9g}",
        ]
    envelope = [(0, 0), (ON, 0), (ON + 2e-9, 1), (ON + MARK, 1), (ON + MARK + 2e-9, 0)]
    noise_group = " ".join(devices)

    control = [
        "set sqrnoise",
        "",
        "* comparator trip at the held code, coarse then fine",
        "dc iinj -150n 150n 15n",
        f"meas dc coarse_trip when v(dout)={half}",
        "let low = coarse_trip - 15n",
        "let high = coarse_trip + 15n",
        'set low = "$&low"',
        'set high = "$&high"',
        "dc iinj $low $high 1.5n",
        "let diff = v(xrx.ys) - v(xrx.yr)",
        f"meas dc trip_current when v(dout)={half}",
        'set trip = "$&trip_current"',
        "meas dc trip_diff find diff at=$trip",
        'set tripdiff = "$&trip_diff"',
        "",
        "* lsb and calibration offset, from shifts of ys - yr well below the trip",
        "* a measure lives in its own plot, so each result is carried on in a variable",
        "let low = trip_current - 60n",
        "let high = trip_current - 30n",
        "let first = trip_current - 70n",
        "let last = trip_current - 20n",
        'set low = "$&low"',
        'set high = "$&high"',
        'set first = "$&first"',
        'set last = "$&last"',
        "dc iinj $first $last 5n",
        "let diff = v(xrx.ys) - v(xrx.yr)",
        "meas dc low_code16 find diff at=$low",
        "meas dc high_code16 find diff at=$high",
        'set low16 = "$&low_code16"',
        'set high16 = "$&high_code16"',
        f"alter vd3 dc = {vdd}",
        "dc iinj $first $last 5n",
        "let diff = v(xrx.ys) - v(xrx.yr)",
        "meas dc low_code24 find diff at=$low",
        'set low24 = "$&low_code24"',
        "alter vd3 dc = 0",
        f"alter vcal dc = {vdd}",
        "dc iinj $first $last 5n",
        "let diff = v(xrx.ys) - v(xrx.yr)",
        "meas dc low_cal find diff at=$low",
        'set lowcal = "$&low_cal"',
        "alter vcal dc = 0",
        "let slope = ($high16 - $low16) / 30n",
        "let lsb = ($low16 - $low24) / (8 * slope)",
        "let calibration_offset = ($lowcal - $low16) / (slope * lsb)",
        "",
        "* the highest trimmed threshold, without the decision's spread",
        f"let hold = $trip - (1 + {THRESHOLD_ABOVE_TRIP} + calibration_offset) * lsb",
        'set hold = "$&hold"',
        "alter iinj dc = $hold",
        'set lsb = "$&lsb"',
        'set offset = "$&calibration_offset"',
        "echo hold_current = $hold",
        "echo lsb_current = $lsb",
        "echo calibration_offset_lsb = $offset",
        "",
        "* transimpedance",
        "alter iinj acmag=1",
        "alter vant acmag=0",
        "ac dec 20 10 10meg",
        "let zdiff = v(xrx.ys) - v(xrx.yr)",
        "let zreal = real(zdiff)",
        "let zdb = db(zdiff)",
        "meas ac z_low find zreal at=100",
        "meas ac z_low_db find zdb at=100",
        "let cut_db = z_low_db - 3",
        "meas ac tia_bandwidth_hz when zdb=$&cut_db fall=1",
        'set zlow = "$&z_low"',
        "alter iinj acmag=0",

        "alter vant acmag=1",
        "",
        "* noise in the band, and the part that holds still through a calibration",
        f"noise v(xrx.ys,xrx.yr) vant dec 20 10 {BAND_HZ:.6g} 1",
        "let noise_current = sqrt(onoise_total)/$zlow",
        "echo noise_current = $&noise_current",
        'set noise = "$&noise_current"',
        "let group = 0",
        f"foreach dev {noise_group}",
        "  let group = group + onoise_total.m.xrx.xcore.{$dev}.msky130_fd_pr__nfet_01v8",
        "end",
        "let noise_detector_current = sqrt(group)/$zlow",
        "echo noise_detector_current = $&noise_detector_current",
        f"noise v(xrx.ys,xrx.yr) vant dec 20 10 {LOW_FREQUENCY_HZ:.6g} 1",
        "let noise_low_current = sqrt(onoise_total)/$zlow",
        "echo noise_low_current = $&noise_low_current",
        "",
        "* comparator delay, from a baseband step to the signal at the sensitivity",
        f"let step = (1 + {THRESHOLD_ABOVE_TRIP} + $offset) * $lsb + {receiver.q_inverse(2e-3):.4g} * $noise",
        'set stepsize = "$&step"',
        "alter vgain dc = 0",
        "alter vstep dc = $stepsize",
        f"tran 2n {ON + COMPARATOR_RUN:.9g} 0 20n",
        "let diff = v(xrx.ys) - v(xrx.yr)",
        "meas tran cross_time when diff=$tripdiff rise=1",
        f"meas tran dout_time when v(dout)={half} rise=1",
        f"meas tran baseband_quiet find diff at={quiet:.9g}",
        f"meas tran baseband_mark find diff at={ON + MARK:.9g}",
        "echo baseband_step = $stepsize",
        "alter vstep dc = 0",
        "",
        "* the chain's response to rb's rectified current, which sets how the shift of g builds and decays",
        f"alter vrect dc = {RECTIFIED:.6g}",
        f"tran 2n {ON + SHIFT_SETTLED + 1e-9:.9g} 0 20n",
        "let diff = v(xrx.ys) - v(xrx.yr)",
        "let gate = v(rfin) - v(xrx.vb)",
        f"meas tran shift_quiet find diff at={quiet:.9g}",
        f"meas tran gate_quiet find gate at={quiet:.9g}",
        *(line for index, time in enumerate(SHIFT_TIMES) for line in (
            f"meas tran shift{index:02d} find diff at={ON + time:.9g}",
            f"meas tran gate{index:02d} find gate at={ON + time:.9g}")),
        f"meas tran shift_settled find diff at={ON + SHIFT_SETTLED:.9g}",
        f"meas tran gate_settled find gate at={ON + SHIFT_SETTLED:.9g}",
        "alter vrect dc = 0",
        "alter vgain dc = 1",
        "",
        f"* {POWERS[0]:g} dbm, early in the carrier",
        f"save {saved}",
        *carrier(tag(POWERS[0]), early[1] + 1e-9),
        "",
        f"* {POWERS[1]:g} dbm, a short mark, early in it for the conversion and at its end for the step",
        f"alter vgain dc = {10 ** ((POWERS[1] - POWERS[0]) / 20):.9g}",
        *carrier(tag(POWERS[1]), ON + MARK + 1e-9),
        f"meas tran step_quiet find diff at={quiet:.9g}",
        f"meas tran step_end find diff at={ON + MARK:.9g}",
    ]
    lines = [
        "* model bench",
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
        f"* sequencer outputs held at code {CODE}, calibration off",
        "vcal cal_d 0 0",
        *(f"vd{bit} d{bit}_d 0 {vdd if CODE >> bit & 1 else 0}" for bit in range(4, -1, -1)),
        "",
        "* antenna through the application circuit; vgain sets the carrier's power",
        f"venv env 0 {pwl(envelope)}",
        "vgain gain 0 dc 1",
        f"bemf emf 0 v={receiver.emf_peak(POWERS[0]):.6g}*v(gain)*v(env)*sin(2*pi*{FREQUENCY:.6g}*time)",
        "vant emf ant dc 0 ac 1",
        "xboard ant rfin board",
        "",
        "* receiver macro and its load",
        "xrx vdd 0 rfin ibias cal_d d4_d d3_d d2_d d1_d d0_d dout wake_rx",
        "cdout dout 0 20f",
        "",
        "* test currents drawn from the detector drain, which stand for the signal",
        "iinj xrx.xs 0 dc 0 ac 0",
        f"vstepon stepon 0 {pwl([(0, 0), (ON, 0), (ON + 2e-9, 1)])}",
        "vstep stepsize 0 dc 0",
        "bstep xrx.xs 0 i=v(stepsize)*v(stepon)",
        "",
        "* rb's rectified current, from vb into the gate",
        "vrect rectsize 0 dc 0",
        "brect xrx.vb rfin i=v(rectsize)*v(stepon)",
        "",
        ".control",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def shift_response(values, name):
    """Normalized response of one node to Rb's rectified current, sampled at SHIFT_TIMES."""
    levels = [values[f"{name}{index:02d}"] for index in range(len(SHIFT_TIMES))]
    return receiver.normalized_step(values[f"{name}_quiet"], levels, values[f"{name}_settled"])


def parameters(values, fingers, samples):
    """The model's parameters at one corner from the bench's measures."""
    try:
        lsb = values["lsb_current"]
        gm = values[f"gm{tag(POWERS[0])}"] * fingers
        rb_conductance = values[f"grb{tag(POWERS[0])}"]
        shift = shift_response(values, "shift")
        gate = shift_response(values, "gate")
        early = receiver.step_share(SHIFT_TIMES, gate, SIGNAL_SETTLE + SIGNAL_AVERAGED / 2)
        signals = {}
        for power in POWERS:
            run = tag(power)
            direct = values[f"iloud{run}"] - values[f"iquiet{run}"]
            vb_move = values[f"vbloud{run}"] - values[f"vbquiet{run}"]
            settled = receiver.settled_signal(direct, vb_move, values[f"board{run}"], gm, rb_conductance)
            conversion = receiver.initial_conversion(settled, direct - gm * vb_move, early)
            swing = (values[f"gatehigh{run}"] - values[f"gatelow{run}"]) / 2
            signals[power] = (settled, conversion, receiver.rf_gain(swing, power))
        return {
            "lsb": lsb,
            "calibration_offset": values["calibration_offset_lsb"],
            "transimpedance": values["z_low"],
            "tia_time": 1 / (2 * math.pi * values["tia_bandwidth_hz"]),
            "tia_step_time": receiver.equivalent_pole(
                MARK, (values["baseband_mark"] - values["baseband_quiet"]) / (values["z_low"] * values["baseband_step"])),
            "shift": shift,
            "rb_ohm": 1 / rb_conductance,
            "noise": values["noise_current"],
            "noise_low": values["noise_low_current"],
            "noise_detector": values["noise_detector_current"],
            "settled_fit": receiver.power_law([(power, signal[0]) for power, signal in signals.items()]),
            "conversion_fit": receiver.power_law([(power, signal[1]) for power, signal in signals.items()]),
            "signals": signals,
            "comparator_delay": values["dout_time"] - values["cross_time"],
            "step_transistor": values["step_end"] - values["step_quiet"],
            "samples": samples,
        }
    except KeyError as missing:
        raise BenchError(f"no value for {missing.args[0]}") from None


def shift_reached(corner, time):
    """Share of Rb's settled shift that the chain's output has reached a time after a carrier starts."""
    return receiver.step_share(SHIFT_TIMES, corner["shift"], time)


def thresholds(corner):
    """Highest and lowest trimmed thresholds above the no-input level, and the calibration's decision spread."""
    spread = receiver.decision_spread(corner["noise"], corner["noise_low"], corner["samples"])
    highest = receiver.highest_threshold(corner["lsb"], THRESHOLD_ABOVE_TRIP, corner["calibration_offset"], spread)
    lowest = receiver.lowest_threshold(corner["lsb"], THRESHOLD_ABOVE_TRIP, corner["calibration_offset"], spread)
    return highest, lowest, spread


def decision(corner):
    """Signal and memory at the decision instant against input power, and the highest trimmed threshold."""
    time = DECISION - corner["comparator_delay"]
    if time <= 0:
        raise BenchError(f"the comparator decides {corner['comparator_delay'] * 1e6:.3g} us late, after the bit")

    reached = shift_reached(corner, time)

    def chain(prf_dbm):
        return (time, receiver.signal_at(corner["conversion_fit"], prf_dbm),
                receiver.signal_at(corner["settled_fit"], prf_dbm), corner["tia_time"], reached)

    highest, _, spread = thresholds(corner)
    return (lambda prf_dbm: receiver.chain_signal(*chain(prf_dbm)),
            lambda prf_dbm: receiver.chain_memory(*chain(prf_dbm)), highest, spread)


def error_rate(corner, prf_dbm, threshold=None):
    """Raw bit error rate, the curve on which the sensitivity is found: marks judged at the highest trimmed
    threshold, which their signal must exceed, and spaces, with the memory of earlier marks, at the lowest, which
    they must stay below. A threshold given judges both instead. No rate above the highest power checked against
    the transistors."""
    receiver.checked_power(prf_dbm)
    signal, memory, highest, _ = decision(corner)
    _, lowest, _ = thresholds(corner)
    if threshold is not None:
        highest = lowest = threshold
    return receiver.bit_error_rate(signal(prf_dbm), highest, corner["noise"], memory(prf_dbm), space_threshold=lowest)


def error_rates(corner, powers):
    """{name: rate} at each power: both thresholds judging marks and spaces alone, then the judgement of the
    sensitivity."""
    highest, lowest, _ = thresholds(corner)
    rates = {}
    for power in powers:
        rates[f"ber_{tag(power)}dbm_highest"] = error_rate(corner, power, highest)
        rates[f"ber_{tag(power)}dbm_lowest"] = error_rate(corner, power, lowest)
        rates[f"ber_{tag(power)}dbm"] = error_rate(corner, power)
    return rates


def judged(corner):
    """Sensitivity with marks judged at the highest trimmed threshold and spaces at the lowest, and the figures at
    it."""
    noise = corner["noise"]
    signal, memory, highest, _ = decision(corner)
    _, lowest, _ = thresholds(corner)
    sensitivity = receiver.sensitivity(signal, highest, noise, memory, space_threshold=lowest)
    return {
        "sensitivity_dbm": sensitivity,
        "memory_at_sensitivity_lsb": memory(sensitivity) / corner["lsb"],
        "margin_sigmas": (signal(sensitivity) - highest) / noise,
        "space_margin_sigmas": (lowest - memory(sensitivity)) / noise,
    }


def average_sensitivity(corner):
    """Sensitivity with marks and spaces judged at the average trimmed threshold."""
    signal, memory, _, _ = decision(corner)
    average = receiver.average_threshold(corner["lsb"], THRESHOLD_ABOVE_TRIP, corner["calibration_offset"])
    return {"sensitivity_average_dbm": receiver.sensitivity(signal, average, corner["noise"], memory)}


def highest_sensitivity(corner):
    """Sensitivity with marks and spaces judged at the highest trimmed threshold, the judgement that the model
    made before spaces were judged at the lowest."""
    signal, memory, highest, _ = decision(corner)
    return {"sensitivity_highest_dbm": receiver.sensitivity(signal, highest, corner["noise"], memory)}


def model_figures(corner):
    """The step against the transistors, the error rates at the powers checked against them and the figures
    behind the sensitivity."""
    lsb, noise = corner["lsb"], corner["noise"]
    signal, _, highest, spread = decision(corner)
    _, lowest, _ = thresholds(corner)
    settled, conversion, gain = corner["signals"][receiver.HIGHEST_CHECKED_DBM]
    step_model = corner["transimpedance"] * receiver.chain_signal(MARK, conversion, settled, corner["tia_step_time"],
                                                                  shift_reached(corner, MARK))
    return {
        "highest_checked_dbm": receiver.HIGHEST_CHECKED_DBM,
        **error_rates(corner, POWERS),
        "step_error_db": receiver.step_error_db(step_model, corner["step_transistor"]),
        "step_model_mv": step_model * 1e3,
        "step_transistor_mv": corner["step_transistor"] * 1e3,
        "signal_55dbm_na": corner["signals"][-55.0][0] * 1e9,
        "signal_50dbm_na": settled * 1e9,
        "conversion_55dbm_na": corner["signals"][-55.0][1] * 1e9,
        "conversion_exponent": corner["settled_fit"][1],
        "rf_gain": gain,
        "signal_at_decision": signal(-55.0) / receiver.signal_at(corner["settled_fit"], -55.0),
        "lsb_na": lsb * 1e9,
        "calibration_offset_lsb": corner["calibration_offset"],
        "transimpedance_kohm": corner["transimpedance"] / 1e3,
        "tia_time_us": corner["tia_time"] * 1e6,
        "tia_step_time_us": corner["tia_step_time"] * 1e6,
        "rb_ohm": corner["rb_ohm"],
        "shift_left_at_decision": 1 - shift_reached(corner, DECISION - corner["comparator_delay"]),
        "comparator_delay_us": corner["comparator_delay"] * 1e6,
        "noise_na": noise * 1e9,
        "noise_low_na": corner["noise_low"] * 1e9,
        "noise_detector_na": corner["noise_detector"] * 1e9,
        "final_samples": corner["samples"],
        "decision_spread_lsb": spread / lsb,
        "threshold_sigma_lsb": receiver.threshold_sigma(lsb, spread) / lsb,
        "threshold_highest_lsb": highest / lsb,
        "threshold_lowest_lsb": lowest / lsb,
        "below_floor_ppm": receiver.below_floor_fraction(lsb, corner["calibration_offset"], spread, THRESHOLD_ABOVE_TRIP) * 1e6,
    }


def figures(corner):
    """Sensitivity, the step against the transistors and the figures behind them; fails where a sensitivity is not
    reached within the powers checked against the transistors."""
    return {**judged(corner), **average_sensitivity(corner), **highest_sensitivity(corner), **model_figures(corner)}


def printout(corner):
    """The bench's figures, and the reason for each sensitivity that is not reached within the powers checked
    against the transistors, whose figures are left out."""
    rows, missing = {}, []
    for name, part in (("sensitivity_dbm", judged), ("sensitivity_average_dbm", average_sensitivity),
                       ("sensitivity_highest_dbm", highest_sensitivity)):
        try:
            rows.update(part(corner))
        except receiver.OutOfRange as error:
            missing.append(f"no {name}: {error}")
    rows.update(model_figures(corner))
    return rows, missing


def simulate(folder, name, text):
    """Run one deck in the bench's folder and return the values that its log prints."""
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or re.search(r"(?m)^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small", log):
        raise BenchError(f"ngspice failed (exit {done.returncode}); see {folder / f'{name}.log'}")
    return read_values(log)


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    text = Path(netlist).read_text()
    probe = probes(text, (root / "spice" / "wake_rx.spice").read_text())
    paths, _ = core_devices(text)
    samples = final_samples(root)
    values = simulate(folder, "model", receiver_deck(header, netlist, root, vdd, probe, paths))
    result, missing = printout(parameters(values, probe["fingers"], samples))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    # the rows of a missing sensitivity find no value and fail
    for reason in missing:
        print(reason)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, receiver.ModelError, KeyError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
