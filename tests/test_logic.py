import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def case(name):
    return (CASES / name).read_text()


def test_testbench_follows_the_sequencer_defaults():
    rtl = (ROOT / "rtl" / "sar_sequencer.sv").read_text()
    bench = logic.BENCH.read_text()
    for name in ("SAR_SAMPLES", "FINAL_SAMPLES"):
        default = re.search(rf"parameter int {name} = (\d+)", rtl)
        used = re.search(rf"localparam int {name} = (\d+);", bench)
        assert default and used and default[1] == used[1]


def test_bench_counts():
    assert logic.parse_bench(case("logic_bench_fail.log")) == (412, 3, 0)
    assert logic.parse_bench(case("logic_bench_pass.log")) == (6966, 0, 1)


def test_reset_counts():
    assert logic.parse_reset(case("logic_reset.log")) == 2


@pytest.mark.parametrize("log", [
    case("logic_bench_garbled.log"),
    "",
    "bench checks 0 failures 0 misses 0\n",
    "bench checks 10 failures 1 misses 0\n",
    "bench checks 10 failures 0 misses 1\n",
    "bench checks 10 failures 0\n",
    "bench checks 10 failures 0 misses 0\nbench checks 10 failures 0 misses 0\n",
    "bench timeout\n",
])
def test_bench_bad_logs(log):
    with pytest.raises(logic.BenchError):
        logic.parse_bench(log)


@pytest.mark.parametrize("log", [
    "",
    "reset unknowns 0\n",
    "reset samples 0 unknown bits 00000000\nreset unknowns 0\n",
    "reset samples 9 unknown bits 00000011\nreset unknowns 1\n",
    "reset samples 9 unknown bits 000x0000\nreset unknowns 0\n",
])
def test_reset_bad_logs(log):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(log)


def test_missing_tool_prints_no_figure(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path))
    environment.pop("SIGNOFF_DIR", None)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "failures =" not in result.stdout
    assert "reset_unknowns =" not in result.stdout
    assert "iverilog is not installed" in result.stderr


def test_build_failure_prints_no_figure(tmp_path, monkeypatch, capsys):
    if not logic.shutil.which("iverilog"):
        pytest.skip("iverilog is not installed")
    broken = tmp_path / "tb_broken.sv"
    broken.write_text("module tb_sar_sequencer;\n  initial begin\nendmodule\n")
    monkeypatch.setattr(logic, "BENCH", broken)
    assert logic.main(["--work", str(tmp_path / "work")]) == 2
    assert "failures =" not in capsys.readouterr().out
