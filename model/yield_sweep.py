"""Yield sweep: the model's sensitivity over dies drawn from the trim rows' spread, at the slow corners.

python3 model/yield_sweep.py MODEL_RUNS TRIM_RUNS [--dies N] [--seed S]

MODEL_RUNS is a signoff output folder holding spec/model/CORNER/ (from `signoff sim ... model`), TRIM_RUNS one
holding the trim bench's 30 samples at ss_cold and ss_hot (from `signoff run signoff/bisquarewake.toml`).
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import receiver  # noqa: E402
from spice_files import BenchError, read_values  # noqa: E402
from trim import probes  # noqa: E402

CORNERS = ("ss_cold", "ss_hot")
LIMIT_DBM = -55.0
CODES = 32
TRIM_FIGURES = ("no_input_trip_code", "signal_lsb", "signal_na", "lsb_na")


def load_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def model_corner(folder, corner, bench):
    """The model's parameters at one corner, read again from the bench's own log."""
    run = folder / "spec" / "model" / corner
    logs, cells = [run / "model.log"], run / "cells.spice"
    if not all(log.is_file() for log in logs) or not cells.is_file():
        raise BenchError(f"no model run at {corner} in {folder}")
    values = {}
    for log in logs:
        values.update(read_values(log.read_text()))
    fingers = probes(cells.read_text(), (ROOT / "spice" / "wake_rx.spice").read_text())["fingers"]
    return bench.parameters(values, fingers, bench.final_samples(ROOT))


def trim_dies(folder, corner):
    """{figure: array over dies} of the trim bench's printouts at one corner."""
    logs = sorted((folder / "spec" / "trim").glob(f"{corner}_sample_*/command.log"))
    dies = []
    for log in logs:
        found = {}
        for line in log.read_text().splitlines():
            match = re.match(r"^\s*(\w+)\s*=\s*([-+.\deE]+)\s*$", line)
            if match and match[1] in TRIM_FIGURES:
                found[match[1]] = float(match[2])
        if len(found) == len(TRIM_FIGURES):
            dies.append(found)
    if len(dies) < 10:
        raise BenchError(f"{len(dies)} trim dies with every figure at {corner} in {folder}, fewer than 10")
    return {name: np.array([die[name] for die in dies]) for name in TRIM_FIGURES}


def die_sensitivity(corner, bench, signal_scale, threshold):
    """Sensitivity of one die whose signal is signal_scale times the nominal and whose threshold is given."""
    signal, memory, _, _ = bench.decision(corner)
    return receiver.sensitivity(lambda prf_dbm: signal_scale * signal(prf_dbm), threshold, corner["noise"],
                                lambda prf_dbm: signal_scale * memory(prf_dbm))


def sweep(corner, dies, bench, count, generator):
    """Sensitivity of each drawn die, nan for a die whose calibration leaves the DAC range and inf for one that
    does not reach the target up to the highest power checked against the transistors."""
    lsb = corner["lsb"]
    spread = receiver.decision_spread(corner["noise"], corner["noise_low"], corner["samples"]) / lsb
    offset = corner["calibration_offset"]
    nominal_signal = receiver.signal_at(corner["settled_fit"], LIMIT_DBM)
    levels = generator.normal(dies["no_input_trip_code"].mean(), dies["no_input_trip_code"].std(ddof=1), count)
    ratios = dies["signal_na"] / dies["lsb_na"]
    scales = generator.normal(ratios.mean(), ratios.std(ddof=1), count) * lsb / nominal_signal
    errors = generator.normal(0.0, spread, count)
    results = np.full(count, np.nan)
    for index in range(count):
        code = math.ceil(levels[index] + offset + errors[index]) + bench.THRESHOLD_ABOVE_TRIP
        if levels[index] + offset + errors[index] <= 0 or code > CODES - 1:
            continue
        threshold = (code - levels[index]) * lsb
        try:
            results[index] = die_sensitivity(corner, bench, scales[index], threshold)
        except receiver.OutOfRange:
            results[index] = math.inf
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="yield sweep of the sensitivity over drawn dies")
    parser.add_argument("model_runs", type=Path)
    parser.add_argument("trim_runs", type=Path)
    parser.add_argument("--dies", type=int, default=2000)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    bench = load_bench()
    generator = np.random.default_rng(args.seed)
    try:
        for name in CORNERS:
            corner = model_corner(args.model_runs, name, bench)
            dies = trim_dies(args.trim_runs, name)
            results = sweep(corner, dies, bench, args.dies, generator)
            dead = np.isnan(results)
            alive = results[~dead]
            reached = np.count_nonzero(alive <= LIMIT_DBM)
            print(f"{name}: {len(dies['signal_na'])} trim dies, {args.dies} drawn, seed {args.seed}")
            print(f"{name}: dead {np.count_nonzero(dead)}, reaching {LIMIT_DBM:g} dBm {reached} "
                  f"({reached / args.dies:.4f})")
            if len(alive):
                print(f"{name}: sensitivity median {np.median(alive):.2f} dBm, 99th percentile "
                      f"{np.percentile(alive, 99):.2f} dBm, worst {alive.max():.2f} dBm")
            for power in (-57.0, -56.0, -55.0, -54.0, -53.0):
                print(f"{name}: share of dies at BER 1e-3 by {power:g} dBm = "
                      f"{np.count_nonzero(alive <= power) / args.dies:.4f}")
    except (BenchError, receiver.ModelError, OSError, KeyError) as error:
        print(f"yield sweep failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
