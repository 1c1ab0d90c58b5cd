#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "clock_gate.sv", ROOT / "rtl" / "sar_sequencer.sv"]
BENCH = ROOT / "tests" / "logic" / "tb_sar_sequencer.sv"
RESET = ROOT / "tests" / "logic" / "tb_reset.sv"

BENCH_RESULT = re.compile(r"^bench checks (\d+) failures (\d+) misses (\d+)$", re.MULTILINE)
BENCH_FAIL = re.compile(r"^FAIL ", re.MULTILINE)
BENCH_MISS = re.compile(r"^MISS ", re.MULTILINE)
RESET_SAMPLES = re.compile(r"^reset samples (\d+) unknown bits ([01]{8})$", re.MULTILINE)
RESET_RESULT = re.compile(r"^reset unknowns (\d+)$", re.MULTILINE)

# a simulation that hangs is a failed run, not a slow one
TIMEOUT_S = 900
SHOWN_FAILURES = 20


class BenchError(Exception):
    pass


def parse_bench(log):
    """Return (checks, failures, misses) from a testbench log.

    A miss is a known disagreement that the bench lists apart from its failures.
    """
    results = BENCH_RESULT.findall(log)
    if len(results) != 1:
        raise BenchError(f"expected one result line in the bench log, found {len(results)}")
    checks, failures, misses = (int(value) for value in results[0])
    if checks == 0:
        raise BenchError("the bench made no check")
    listed = len(BENCH_FAIL.findall(log))
    if listed != failures:
        raise BenchError(f"the bench counted {failures} failures but listed {listed}")
    listed = len(BENCH_MISS.findall(log))
    if listed != misses:
        raise BenchError(f"the bench counted {misses} misses but listed {listed}")
    return checks, failures, misses


def parse_reset(log):
    """Return the number of output bits that were unknown in the reset test."""
    samples = RESET_SAMPLES.findall(log)
    results = RESET_RESULT.findall(log)
    if len(samples) != 1 or len(results) != 1:
        raise BenchError("expected one sample line and one result line in the reset log")
    count, bits = samples[0]
    unknowns = int(results[0])
    if int(count) == 0:
        raise BenchError("the reset test took no sample")
    if bits.count("1") != unknowns:
        raise BenchError(f"the reset test counted {unknowns} unknown bits in {bits}")
    return unknowns


def run(command, cwd, what):
    if shutil.which(command[0]) is None:
        raise BenchError(f"{command[0]} is not installed")
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} ran past {TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    if result.returncode != 0:
        tail = "\n".join(log.splitlines()[-20:])
        raise BenchError(f"{what} exited with {result.returncode}\n{tail}")
    return log


def icarus(testbench, top, work):
    image = work / f"{top}.vvp"
    sources = [str(path) for path in RTL + [testbench]]
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(image)] + sources, work, f"iverilog {top}")
    return run(["vvp", "-n", str(image)], work, f"vvp {top}")


def verilator(testbench, top, work):
    build = work / "verilator"
    sources = [str(path) for path in RTL + [testbench]]
    run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
         "--top-module", top, "--Mdir", str(build), "-o", top] + sources, work, f"verilator {top}")
    return run([str(build / top)], work, f"verilated {top}")


def measure(work):
    icarus_log = icarus(BENCH, "tb_sar_sequencer", work)
    (work / "icarus_bench.log").write_text(icarus_log)
    verilator_log = verilator(BENCH, "tb_sar_sequencer", work)
    (work / "verilator_bench.log").write_text(verilator_log)
    reset_log = icarus(RESET, "tb_reset", work)
    (work / "reset.log").write_text(reset_log)

    icarus_checks, icarus_failures, icarus_misses = parse_bench(icarus_log)
    verilator_checks, verilator_failures, verilator_misses = parse_bench(verilator_log)
    unknowns = parse_reset(reset_log)

    for name, log in (("icarus", icarus_log), ("verilator", verilator_log)):
        failed = [line for line in log.splitlines() if line.startswith("FAIL ")]
        for line in failed[:SHOWN_FAILURES]:
            print(f"{name}: {line}")
        if len(failed) > SHOWN_FAILURES:
            print(f"{name}: {len(failed) - SHOWN_FAILURES} more failures in {name}_bench.log")
    for line in icarus_log.splitlines():
        if line.startswith("MISS "):
            print(f"listed: {line}")
    print(f"icarus bench: {icarus_checks} checks, {icarus_failures} failed, {icarus_misses} listed misses")
    print(f"verilator bench: {verilator_checks} checks, {verilator_failures} failed, {verilator_misses} listed misses")
    print(f"reset test: {unknowns} output bits unknown")
    return icarus_failures + verilator_failures, unknowns


def main(argv=None):
    parser = argparse.ArgumentParser(description="sequencer logic bench")
    parser.add_argument("--work", type=Path,
                        help="build folder, default $SIGNOFF_DIR or a temporary folder")
    parser.add_argument("--strict", action="store_true",
                        help="exit 1 unless both figures are zero")
    args = parser.parse_args(argv)

    work = args.work or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    try:
        if work:
            work.mkdir(parents=True, exist_ok=True)
            failures, unknowns = measure(work.resolve())
        else:
            with tempfile.TemporaryDirectory(prefix="logic-") as folder:
                failures, unknowns = measure(Path(folder))
    except (BenchError, OSError) as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        return 2

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 1 if args.strict and (failures or unknowns) else 0


if __name__ == "__main__":
    sys.exit(main())
