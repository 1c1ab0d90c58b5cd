"""Model bench: block runs of the receiver at one corner, then the error and noise model.

One ngspice session holds the code and the calibration pins, finds the comparator's trip, the LSB and the
calibration offset by DC sweeps, the transimpedance by an AC run and the noise by .noise at the highest trimmed
threshold, then takes two short carrier runs there: -55 dBm for the conversion, and a -50 dBm mark that gives
the conversion early in it and, at its end, the baseband step that the model is compared with.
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
from trim import CARRIER_PERIOD, SIGNAL_AVERAGED, SIGNAL_SETTLE, probes, pwl, sequencer_parameter

FREQUENCY = 1 / CARRIER_PERIOD
POWERS = (-55.0, -50.0)
STEP_DBM = -50.0
STRETCH_DBM = -62.0
CODE = 16
MARGIN = 1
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


def final_samples(root):
    """Comparator samples in each final check of the calibration, from the sequencer's RTL."""
    return sequencer_parameter("FINAL_SAMPLES", root)


def blocking_capacitance(root):
    """The board's DC-block capacitor, which sets how fast Rb's shift of the gate settles."""
    text = (root / "benches" / "board.spice").read_text()
    match = re.search(r"(?mi)^cblock\s+\S+\s+\S+\s+([\d.]+)p\s*$", text)
    if not match:
        raise BenchError("benches/board.spice has no cblock in pF")
    return float(match[1]) * 1e-12


def receiver_deck(header, netlist, root, vdd, probe, devices):
    """The whole receiver with the code held: trip, LSB, offset, transimpedance, noise, the comparator, the
    conversion at -55 and -50 dBm and the step."""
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
        f"let hold = $trip - (1 + {MARGIN} + calibration_offset) * lsb",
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
        f"let step = (1 + {MARGIN} + $offset) * $lsb + {receiver.q_inverse(2e-3):.4g} * $noise",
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
        "alter vgain dc = 1",
        "",
        "* -55 dbm, early in the carrier",
        f"save {saved}",
        *carrier("55", early[1] + 1e-9),
        "",
        "* -50 dbm, a short mark, early in it for the conversion and at its end for the step",
        f"alter vgain dc = {10 ** ((STEP_DBM - POWERS[0]) / 20):.9g}",
        *carrier("50", ON + MARK + 1e-9),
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
        ".control",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parameters(values, fingers, capacitance, samples):
    """The model's parameters at one corner from the bench's measures."""
    try:
        lsb = values["lsb_current"]
        gm = values["gm55"] * fingers
        rb_conductance = values["grb55"]
        rb_time = capacitance / rb_conductance
        early_time = SIGNAL_SETTLE + SIGNAL_AVERAGED / 2
        signals = {}
        for power in POWERS:
            tag = f"{-power:.0f}"
            direct = values[f"iloud{tag}"] - values[f"iquiet{tag}"]
            vb_move = values[f"vbloud{tag}"] - values[f"vbquiet{tag}"]
            settled = receiver.settled_signal(direct, vb_move, values[f"board{tag}"], gm, rb_conductance)
            conversion = receiver.initial_conversion(settled, direct - gm * vb_move, early_time, rb_time)
            gate = (values[f"gatehigh{tag}"] - values[f"gatelow{tag}"]) / 2
            signals[power] = (settled, conversion, receiver.rf_gain(gate, power))
        return {
            "lsb": lsb,
            "calibration_offset": values["calibration_offset_lsb"],
            "transimpedance": values["z_low"],
            "tia_time": 1 / (2 * math.pi * values["tia_bandwidth_hz"]),
            "tia_step_time": receiver.equivalent_pole(
                MARK, (values["baseband_mark"] - values["baseband_quiet"]) / (values["z_low"] * values["baseband_step"])),
            "rb_time": rb_time,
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


def decision(corner):
    """Signal and memory at the decision instant against input power, and the highest trimmed threshold."""
    time = DECISION - corner["comparator_delay"]
    if time <= 0:
        raise BenchError(f"the comparator decides {corner['comparator_delay'] * 1e6:.3g} us late, after the bit")

    def chain(prf_dbm):
        return (time, receiver.signal_at(corner["conversion_fit"], prf_dbm),
                receiver.signal_at(corner["settled_fit"], prf_dbm), corner["tia_time"], corner["rb_time"])

    spread = receiver.decision_spread(corner["noise"], corner["noise_low"], corner["samples"])
    highest = receiver.highest_threshold(corner["lsb"], MARGIN, corner["calibration_offset"], spread)
    return (lambda prf_dbm: receiver.chain_signal(*chain(prf_dbm)),
            lambda prf_dbm: receiver.chain_memory(*chain(prf_dbm)), highest, spread)


def error_rate(corner, prf_dbm):
    """Raw bit error rate at the highest trimmed threshold, the curve on which the sensitivity is found."""
    signal, memory, highest, _ = decision(corner)
    return receiver.bit_error_rate(signal(prf_dbm), highest, corner["noise"], memory(prf_dbm))


def figures(corner):
    """Sensitivity, the step against the transistors and the figures behind them."""
    lsb, noise = corner["lsb"], corner["noise"]
    signal, memory, highest, spread = decision(corner)
    average = receiver.average_threshold(lsb, MARGIN, corner["calibration_offset"])
    settled, conversion, gain = corner["signals"][STEP_DBM]
    step_model = corner["transimpedance"] * receiver.chain_signal(MARK, conversion, settled, corner["tia_step_time"],
                                                                  corner["rb_time"])
    sensitivity = receiver.sensitivity(signal, highest, noise, memory)
    return {
        "sensitivity_dbm": sensitivity,
        "sensitivity_average_dbm": receiver.sensitivity(signal, average, noise, memory),
        "step_error_db": receiver.step_error_db(step_model, corner["step_transistor"]),
        "step_model_mv": step_model * 1e3,
        "step_transistor_mv": corner["step_transistor"] * 1e3,
        "signal_55dbm_na": corner["signals"][-55.0][0] * 1e9,
        "signal_50dbm_na": settled * 1e9,
        "conversion_55dbm_na": corner["signals"][-55.0][1] * 1e9,
        "conversion_exponent": corner["settled_fit"][1],
        "rf_gain": gain,
        "signal_at_decision": signal(-55.0) / receiver.signal_at(corner["settled_fit"], -55.0),
        "memory_at_sensitivity_lsb": memory(sensitivity) / lsb,
        "lsb_na": lsb * 1e9,
        "calibration_offset_lsb": corner["calibration_offset"],
        "transimpedance_kohm": corner["transimpedance"] / 1e3,
        "tia_time_us": corner["tia_time"] * 1e6,
        "tia_step_time_us": corner["tia_step_time"] * 1e6,
        "rb_ohm": corner["rb_ohm"],
        "rb_time_us": corner["rb_time"] * 1e6,
        "comparator_delay_us": corner["comparator_delay"] * 1e6,
        "noise_na": noise * 1e9,
        "noise_low_na": corner["noise_low"] * 1e9,
        "noise_detector_na": corner["noise_detector"] * 1e9,
        "final_samples": corner["samples"],
        "decision_spread_lsb": spread / lsb,
        "threshold_sigma_lsb": receiver.threshold_sigma(lsb, spread) / lsb,
        "threshold_highest_lsb": highest / lsb,
        "below_floor_ppm": receiver.below_floor_fraction(lsb, corner["calibration_offset"], spread, MARGIN) * 1e6,
        "margin_sigmas": (signal(sensitivity) - highest) / noise,
    }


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
    capacitance = blocking_capacitance(root)
    values = simulate(folder, "model", receiver_deck(header, netlist, root, vdd, probe, paths))
    result = figures(parameters(values, probe["fingers"], capacitance, samples))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, receiver.ModelError, KeyError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
