import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import model_bench  # noqa: E402
from model import receiver  # noqa: E402
from spice_files import BenchError, read_values  # noqa: E402
from trim import PRF_DBM, probes  # noqa: E402

CONFIGURATION = ROOT / "signoff" / "bisquarewake.toml"
DEFAULT_RUN = ROOT / "build" / "signoff" / "bisquarewake"
WORK = ROOT / "build" / "plots"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
TRIM_ROW = "trim_above_floor"
POWERS_DBM = np.linspace(-70, receiver.HIGHEST_CHECKED_DBM, 161)
TARGET = 1e-3
LIMIT_DBM = -55.0
RECEIVE_DBM = -55.0
SIZE = (8, 5)
DPI = 100
# a receive run takes about 15 minutes, so the limit leaves room for a busy machine
SPICE_MINUTES = 60
# carrier amplitude at RFIN is taken over bins of about ten carrier cycles
ENVELOPE_BIN = 4e-9

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
NAMED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
SPICE_ERROR = re.compile(r"(?m)^[ \t]*(Error|ERROR|Fatal|FATAL)\b(?![ \t]*=)|simulation\(s\) aborted|Timestep too small|"
                         r"Unable to open input file|no such command")
BENCH_FAILED = re.compile(r"(?m)^\w+ bench failed:")


class PlotError(Exception):
    pass


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{shown(path)} is missing")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{shown(path)} can't be read: {error}") from None


def values_of(text, source):
    """{name: value} of a log's 'name = number' lines; a garbled number or a failed measure raises."""
    for line in text.splitlines():
        match = NAMED.match(line)
        if not match:
            continue
        word = match[2]
        # ngspice prints a real value of a complex vector as re,im
        number = re.sub(r",-?0\.0*e\+00$", "", word)
        looks_numeric = re.match(r"[-+.\d]", word) or word.lower().lstrip("+-") in ("nan", "inf", "infinity")
        if looks_numeric and not NUMBER.fullmatch(number):
            raise PlotError(f"{source}: garbled value of {match[1]}: {word!r}")
    try:
        return read_values(text)
    except BenchError as error:
        raise PlotError(f"{source}: {error}") from None


def printed(text, name):
    """Every value printed under name, in order."""
    return [float(match[1]) for match in re.finditer(rf"(?im)^\s*{name}\s*=\s*({NUMBER.pattern})\s*$", text)]


def needed(values, names, source):
    missing = [name for name in names if name not in values]
    if missing:
        raise PlotError(f"{source} has no value for {', '.join(missing)}")
    return [values[name] for name in names]


def clean_log(text, source):
    found = SPICE_ERROR.search(text)
    if found:
        line = text[found.start():].splitlines()[0].strip()
        raise PlotError(f"{source} holds an ngspice error: {line[:160]}")


def configuration(path=CONFIGURATION):
    """The configuration with its included files merged and their lists of tables added up."""
    try:
        data = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{shown(path)} can't be read: {error}") from None
    included = data.pop("include", None)
    if included:
        base = configuration(ROOT / included)
        for key in ("spec", "corner", "bench"):
            data[key] = base.get(key, []) + data.get(key, [])
        data = base | data
    return data


def trim_setting(config):
    """(corners, samples) of the trim row that holds the dies."""
    rows = [row for row in config.get("spec", []) if row.get("name") == TRIM_ROW]
    if len(rows) != 1 or "samples" not in rows[0] or "corners" not in rows[0]:
        raise PlotError(f"the configuration has no row {TRIM_ROW} with corners and samples")
    return rows[0]["corners"], rows[0]["samples"]


def footer(figure, text):
    figure.text(0.005, 0.005, text, fontsize=7, color="0.4", ha="left", va="bottom")


def save(figure, path, run, what):
    figure.savefig(path, dpi=DPI, metadata={"Source": f"doc/plots.py from {shown(run)}", "Description": what})
    plt.close(figure)
    print(f"wrote {shown(path)}")


# bit error rate from the model

def model_values(folder):
    """Values in the logs of model.sp and of any other deck that the model bench ran in its folder."""
    decks = ["model"] + sorted(path.stem for path in Path(folder).glob("*.sp") if path.stem != "model")
    values = {}
    for deck in decks:
        log = Path(folder) / f"{deck}.log"
        text = read_text(log)
        clean_log(text, shown(log))
        for name, value in values_of(text, shown(log)).items():
            if name in values and values[name] != value:
                raise PlotError(f"{shown(log)} gives {name} another value than the logs before it")
            values[name] = value
    return values


def model_corner(run, corner):
    """The model's parameters at one corner, as the model bench formed them from its logs."""
    folder = Path(run) / "spec" / "model" / corner
    values = model_values(folder)
    try:
        fingers = probes(read_text(folder / "cells.spice"), read_text(ROOT / "spice" / "wake_rx.spice"))["fingers"]
        return model_bench.parameters(values, fingers, model_bench.final_samples(ROOT))
    except BenchError as error:
        raise PlotError(f"{shown(folder)}: {error}") from None


def error_rates(corner, powers_dbm):
    """Raw bit error rate, marks at the highest trimmed threshold and spaces at the lowest, the curve on which the
    bench finds the sensitivity."""
    try:
        return np.array([model_bench.error_rate(corner, power) for power in powers_dbm])
    except (BenchError, receiver.ModelError) as error:
        raise PlotError(str(error)) from None


def judged_sensitivity(run, corner, parameters):
    """The sensitivity that the bench printed, checked against the model in this tree and the curve."""
    source = shown(Path(run) / "spec" / "model" / corner / "command.log")
    text = read_text(Path(run) / "spec" / "model" / corner / "command.log")
    if BENCH_FAILED.search(text):
        raise PlotError(f"{source}: the model bench failed at {corner}")
    (printed_dbm,) = needed(values_of(text, source), ["sensitivity_dbm"], source)
    try:
        found = model_bench.figures(parameters)["sensitivity_dbm"]
    except (BenchError, receiver.ModelError) as error:
        raise PlotError(f"{corner}: {error}") from None
    if abs(found - printed_dbm) > 1e-3:
        raise PlotError(f"{corner}: the model in this tree gives {found:.4f} dBm where the run printed "
                        f"{printed_dbm:.4f} dBm; rerun the model bench")
    (rate,) = error_rates(parameters, [found])
    if not math.isclose(rate, TARGET, rel_tol=0.01):
        raise PlotError(f"{corner}: the curve gives {rate:.3g} at the sensitivity, not {TARGET:g}")
    return found


def plot_ber(run, out):
    curves = {}
    for corner in CORNERS:
        parameters = model_corner(run, corner)
        curves[corner] = (judged_sensitivity(run, corner, parameters), error_rates(parameters, POWERS_DBM))

    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (sensitivity, rates) in curves.items():
        axes.semilogy(POWERS_DBM, np.maximum(rates, 1e-300), label=f"{corner}, {sensitivity:.1f} dBm")
    axes.axhline(TARGET, color="0.3", linestyle="--", linewidth=0.8, label=f"BER {TARGET:.0e}".replace("e-0", "e-"))
    axes.axvline(LIMIT_DBM, color="0.3", linestyle=":", linewidth=0.8, label=f"limit {LIMIT_DBM:g} dBm")
    axes.set_xlim(POWERS_DBM[0], POWERS_DBM[-1])
    axes.set_ylim(1e-6, 1)
    axes.set_xlabel("Input power (dBm)")
    axes.set_ylabel("Bit error rate")
    axes.set_title("Raw bit error rate at the highest trimmed threshold (model)")
    axes.grid(True, which="major", linewidth=0.4, color="0.85")
    axes.legend(fontsize=8, loc="lower left", title="corner, sensitivity", title_fontsize=8)
    footer(figure, f"doc/plots.py from the model bench's logs in {shown(run)}/spec/model")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out / "ber.png", run, "bit error rate against input power, model bench at each corner")


# trimmed codes of the mismatch dies

def trim_die(folder):
    source = shown(folder / "command.log")
    text = read_text(folder / "command.log")
    if BENCH_FAILED.search(text):
        raise PlotError(f"{source}: the trim bench failed on this die")
    return needed(values_of(text, source), ["threshold_code", "no_input_trip_code", "signal_lsb"], source)


def trim_dies(run, corner, samples):
    """(threshold code, no-input trip code, signal in LSB) of each sample at a corner."""
    return np.array([trim_die(Path(run) / "spec" / "trim" / f"{corner}_sample_{sample}")
                     for sample in range(1, samples + 1)])


def plot_trip_codes(run, out, samples=None):
    corners, configured = trim_setting(configuration())
    samples = samples or configured
    dies = {corner: trim_dies(run, corner, samples) for corner in corners}

    figure, panels = plt.subplots(1, len(corners), figsize=SIZE, sharey=True)
    number = np.arange(1, samples + 1)
    for axes, (corner, table) in zip(np.atleast_1d(panels), dies.items()):
        code, no_input, signal = table.T
        axes.plot(number, no_input + signal, "x", color="tab:green", markersize=5, label=f"level at {PRF_DBM:g} dBm")
        axes.plot(number, code, "o", color="tab:blue", markersize=4, label="threshold code")
        axes.plot(number, no_input, "s", color="tab:orange", markerfacecolor="none", markersize=4,
                  label="no-input trip")
        axes.set_title(corner)
        axes.set_xlabel("Die")
        axes.set_xlim(0, samples + 1)
        axes.grid(True, linewidth=0.4, color="0.85")
    first = np.atleast_1d(panels)[0]
    first.set_ylabel("DAC code")
    first.legend(fontsize=8, loc="upper left")
    figure.suptitle(f"Trimmed threshold and no-input trip level, {samples} dies at each slow corner")
    footer(figure, f"doc/plots.py from the trim bench's printouts in {shown(run)}/spec/trim")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out / "trip_codes.png", run, "trim bench, mismatch samples at the slow corners")


# reruns of sign-off decks with waveforms written

def spice_init(run):
    path = Path(run) / "spice" / ".spiceinit"
    text = read_text(path)
    # without it sky130's models stop at ff and -20 C
    if not re.search(r"(?m)^\s*set\s+ngbehavior\s*=\s*hsa\b", text):
        raise PlotError(f"{shown(path)} does not set ngbehavior=hsa")
    return text


def work_folder(run, name):
    folder = WORK / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spice_init(run))
    return folder


def simulate(folder, deck):
    """Run a deck in batch in its folder, with only that folder's .spiceinit."""
    log = folder / deck.replace(".sp", ".log")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder)}
    print(f"running ngspice on {shown(folder / deck)}", flush=True)
    try:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=SPICE_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise PlotError(f"ngspice ran over {SPICE_MINUTES} minutes on {shown(folder / deck)}") from None
    except OSError as error:
        raise PlotError(f"ngspice can't be started: {error}") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode:
        raise PlotError(f"ngspice exited with {done.returncode}; see {shown(log)}")
    clean_log(text, shown(log))
    return text


def same_values(rerun, original, source, names=None):
    """The rerun must print what the sign-off's run printed, under every name or the names given."""
    names = original if names is None else names
    differ = [name for name in names if name not in rerun or name not in original
              or not math.isclose(rerun[name], original[name], rel_tol=1e-6, abs_tol=1e-15)]
    if differ:
        raise PlotError(f"{source}: the rerun differs from the sign-off's run in {', '.join(sorted(differ))}")


def with_waveforms(deck, vectors, data):
    """A plain deck that also saves vectors and writes them to data after its analysis."""
    lines = deck.splitlines()
    analyses = [index for index, line in enumerate(lines) if line.lower().startswith(".tran")]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if len(analyses) != 1 or not ends:
        raise PlotError("the deck has no single .tran line and .end")
    if any(line.strip().lower() == ".control" for line in lines):
        raise PlotError("the deck already has a control section")
    # ngspice turns each par() of a .meas into a node pa_NN, which a control section's run saves only when named
    count = sum(line.lower().count("par(") for line in lines if line.lower().startswith(".meas"))
    measured = [f"v(pa_{index:02d})" for index in range(count)]
    # batch mode would run the deck's analysis once more after the control section, unless it quits
    control = [".control", "run", "set wr_singlescale", "set wr_vecnames", f"wrdata {data} {' '.join(vectors)}",
               "quit", ".endc"]
    lines[ends[-1]:ends[-1]] = control
    lines.insert(analyses[0], ".save " + " ".join(vectors + measured))
    return "\n".join(lines) + "\n"


def with_loop_data(deck, prefix):
    """A deck whose control section writes each loop vector it forms, loop1.txt and on."""
    lines, count = [], 0
    for line in deck.splitlines():
        lines.append(line)
        if line.strip().lower() == ".control":
            lines += ["set wr_singlescale", "set wr_vecnames"]
        elif re.match(r"\s*let\s+loop\s*=", line, re.I):
            count += 1
            lines.append(f"wrdata {prefix}{count}.txt loop")
    if not count:
        raise PlotError("the deck forms no loop vector")
    return "\n".join(lines) + "\n", count


def load_table(path):
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise PlotError(f"{shown(path)} can't be read: {error}") from None
    if len(table) < 2:
        raise PlotError(f"{shown(path)} holds no waveform")
    return table


# receive transient at typical

def receive_folder(run):
    found = sorted((Path(run) / "spec" / "receive").glob(f"tt_prf_dbm_{RECEIVE_DBM:g}*"))
    if len(found) != 1:
        raise PlotError(f"{shown(run)}/spec/receive has {len(found)} runs at tt and {RECEIVE_DBM:g} dBm, not one")
    return found[0]


def deck_parameter(deck, name):
    """The last .param value of name in seconds (u and n suffixes)."""
    found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*({NUMBER.pattern})([un]?)\s*$", deck)
    if not found:
        raise PlotError(f"the receive deck sets no .param {name}")
    number, prefix = found[-1]
    return float(number) * {"u": 1e-6, "n": 1e-9, "": 1.0}[prefix.lower()]


def envelope(time, signal, width=ENVELOPE_BIN):
    """Half the peak-to-peak of signal in each bin of width that holds a point."""
    bins = np.floor((time - time[0]) / width).astype(int)
    starts = np.flatnonzero(np.r_[True, np.diff(bins) != 0])
    high = np.maximum.reduceat(signal, starts)
    low = np.minimum.reduceat(signal, starts)
    return time[0] + (bins[starts] + 0.5) * width, (high - low) / 2


def plot_receive(run, out):
    source = receive_folder(run)
    deck = read_text(source / "run.sp")
    original = values_of(read_text(source / "run.log"), shown(source / "run.log"))
    (bits,) = needed(original, ["bits_correct"], shown(source / "run.log"))
    start, bit, delay = (deck_parameter(deck, name) for name in ("tdata", "tbit", "tdelay"))
    cells = read_text(source / "cells.spice")

    folder = work_folder(run, "receive_tt")
    (folder / "cells.spice").write_text(cells)
    (folder / "receive.sp").write_text(with_waveforms(deck, ["v(rfin)", "v(xrx.yr)", "v(xrx.ys)", "v(dout)"],
                                                      "receive.txt"))
    log = simulate(folder, "receive.sp")
    # a batch run without a control section ends its log with memory figures, which differ
    measures = [name.lower() for name in re.findall(r"(?im)^\.meas\w*\s+\w+\s+(\w+)", deck)]
    same_values(values_of(log, shown(folder / "receive.log")), original, shown(folder / "receive.log"), measures)
    pattern = sum(1 for name in measures if re.fullmatch(r"vbit\d+", name))
    time, rfin, yr, ys, dout = load_table(folder / "receive.txt").T

    window = (time >= start - bit) & (time <= start + (pattern + 0.5) * bit)
    if window.sum() < 10:
        raise PlotError(f"{shown(folder / 'receive.txt')} does not reach the pattern")
    time, rfin, difference, dout = time[window], rfin[window], (yr - ys)[window], dout[window]
    centres, amplitude = envelope(time, rfin)
    decisions = start + (np.arange(pattern) + 0.5) * bit + delay
    decisions = decisions[decisions <= time[-1]]

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=SIZE, sharex=True)
    top.plot(centres * 1e6, amplitude * 1e3, linewidth=0.8)
    top.set_ylabel("RFIN (mV peak)")
    middle.plot(time * 1e6, difference * 1e3, linewidth=0.8)
    middle.set_ylabel("YR - YS (mV)")
    bottom.plot(time * 1e6, dout, linewidth=0.8)
    bottom.plot(decisions * 1e6, np.interp(decisions, time, dout), "o", markersize=3, color="tab:red",
                label="decision instants")
    bottom.set_ylabel("DOUT (V)")
    bottom.set_xlabel("Time (us)")
    bottom.legend(fontsize=8, loc="upper right")
    for axes in (top, middle, bottom):
        axes.grid(True, linewidth=0.4, color="0.85")
    top.set_title(f"Receive transient at tt, {RECEIVE_DBM:g} dBm, {bits:g} of {pattern} bits correct")
    footer(figure, f"doc/plots.py, rerun of {shown(source)}/run.sp")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out / "receive_tt.png", run, "receive bench at tt and -55 dBm, rerun with its waveforms written")


# loop gains at typical

def loop_response(table):
    frequency, real, imaginary = table[:, 0], table[:, 1], table[:, 2]
    loop = real + 1j * imaginary
    return frequency, 20 * np.log10(np.abs(loop)), np.degrees(np.unwrap(np.angle(loop)))


def crossover(frequency, gain_db):
    """Frequency of the first fall through 0 dB, interpolated on a log scale."""
    below = np.flatnonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))
    if not len(below):
        return math.nan
    index = below[0]
    share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    return 10 ** (np.log10(frequency[index]) + share * np.log10(frequency[index + 1] / frequency[index]))


def checked_loop(table, printed_hz, printed_margin, source):
    """The loop's response, which must cross over where the run measured it and with the margin it printed."""
    frequency, gain_db, phase = loop_response(table)
    found = crossover(frequency, gain_db)
    margin = 180 + np.interp(np.log10(found), np.log10(frequency), phase) if found > 0 else math.nan
    if not math.isclose(found, printed_hz, rel_tol=0.01) or not abs(margin - printed_margin) < 0.5:
        raise PlotError(f"{source}: the loop crosses 0 dB at {found:.4g} Hz with {margin:.1f} deg of margin, "
                        f"the run printed {printed_hz:.4g} Hz and {printed_margin:.1f} deg")
    return frequency, gain_db, phase, printed_margin


def tia_loops(run):
    """(label, frequency, gain, phase, margin) of the TIA's signal and replica loops while receiving."""
    source = Path(run) / "spec" / "tia" / "tt"
    deck = read_text(source / "run.sp")
    original = read_text(source / "run.log")
    clean_log(original, shown(source / "run.log"))
    values = values_of(original, shown(source / "run.log"))
    signal_hz, replica_hz = needed(values, ["ugf_s_hz", "ugf_r_hz"], shown(source / "run.log"))
    margins = printed(original, "phase_margin_deg")
    if len(margins) < 2:
        raise PlotError(f"{shown(source / 'run.log')} prints {len(margins)} phase margins, not one for each path")

    folder = work_folder(run, "tia_tt")
    (folder / "cells.spice").write_text(read_text(source / "cells.spice"))
    text, count = with_loop_data(deck, "loop")
    if count < 2:
        raise PlotError(f"{shown(source / 'run.sp')} forms {count} loop vectors, not the two receiving paths")
    (folder / "tia.sp").write_text(text)
    log = simulate(folder, "tia.sp")
    same_values(values_of(log, shown(folder / "tia.log")), values, shown(folder / "tia.log"))
    loops = []
    paths = (("TIA signal path", signal_hz), ("TIA replica path", replica_hz))
    for index, (label, printed_hz) in enumerate(paths):
        path = folder / f"loop{index + 1}.txt"
        loops.append((label, *checked_loop(load_table(path), printed_hz, margins[index], shown(path))))
    return loops


def bias_loop(run):
    source = Path(run) / "spec" / "bias" / "tt"
    if BENCH_FAILED.search(read_text(source / "command.log")):
        raise PlotError(f"{shown(source / 'command.log')}: the bias bench failed")
    deck = read_text(source / "bias.sp")
    original = read_text(source / "bias.log")
    clean_log(original, shown(source / "bias.log"))
    values = values_of(original, shown(source / "bias.log"))
    printed_hz, margin = needed(values, ["ugf_hz", "phase_margin_deg"], shown(source / "bias.log"))

    folder = work_folder(run, "bias_tt")
    copies = {}
    for name in re.findall(r'(?m)^\.include\s+"([^"]+)"', deck):
        path = Path(name)
        if path.parent == source.resolve() or path.parent == source:
            (folder / path.name).write_text(read_text(path))
            copies[name] = path.name
    if "header.spice" not in copies.values():
        raise PlotError(f"{shown(source / 'bias.sp')} includes no header from its run folder")
    for name, local in copies.items():
        deck = deck.replace(f'"{name}"', f'"{local}"')
    text, _ = with_loop_data(deck, "loop")
    (folder / "bias.sp").write_text(text)
    log = simulate(folder, "bias.sp")
    same_values(values_of(log, shown(folder / "bias.log")), values, shown(folder / "bias.log"))
    path = folder / "loop1.txt"
    return ("bias generator VBP loop", *checked_loop(load_table(path), printed_hz, margin, shown(path)))


def plot_loop_gain(run, out):
    loops = tia_loops(run) + [bias_loop(run)]

    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for label, frequency, gain_db, degrees, margin in loops:
        line, = magnitude.semilogx(frequency, gain_db, linewidth=1, label=f"{label} (PM {margin:.1f} deg)")
        phase.semilogx(frequency, degrees, linewidth=1, color=line.get_color())
    magnitude.axhline(0, color="0.3", linewidth=0.6)
    phase.axhline(-180, color="0.3", linewidth=0.6)
    magnitude.set_ylabel("Loop gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    magnitude.set_title("TIA and bias loop gains at tt")
    magnitude.legend(fontsize=8, loc="lower left")
    for axes in (magnitude, phase):
        axes.grid(True, which="major", linewidth=0.4, color="0.85")
    footer(figure, f"doc/plots.py, reruns of {shown(run)}/spec/tia/tt/run.sp and spec/bias/tt/bias.sp")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out / "loop_gain.png", run, "tia and bias benches at tt, rerun with their loop vectors written")


PLOTS = {"ber": plot_ber, "trip_codes": plot_trip_codes, "receive_tt": plot_receive, "loop_gain": plot_loop_gain}


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run's folder.")
    parser.add_argument("run", nargs="?", default=str(DEFAULT_RUN), help="the sign-off's output folder")
    parser.add_argument("--only", action="append", choices=sorted(PLOTS), help="this plot only (repeatable)")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNG files")
    parser.add_argument("--samples", type=int, help="dies per corner for trip_codes, in place of the trim row's")
    arguments = parser.parse_args()
    run, out = Path(arguments.run), Path(arguments.out)
    if not run.is_dir():
        raise PlotError(f"{arguments.run} is missing; signoff run signoff/bisquarewake.toml fills it")
    out.mkdir(parents=True, exist_ok=True)
    for name in arguments.only or PLOTS:
        if name == "trip_codes":
            plot_trip_codes(run, out, arguments.samples)
        else:
            PLOTS[name](run, out)


if __name__ == "__main__":
    try:
        main()
    except (PlotError, BenchError, receiver.ModelError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
