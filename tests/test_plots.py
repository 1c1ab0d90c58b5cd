import importlib.util
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def load_plots():
    spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plots = load_plots()


def trim_run(tmp_path, corner="ss_hot", samples=2):
    for sample in range(1, samples + 1):
        folder = tmp_path / "spec" / "trim" / f"{corner}_sample_{sample}"
        folder.mkdir(parents=True)
        shutil.copy(CASES / "plots_trim_sample.log", folder / "command.log")
    return tmp_path


# logs

def test_values_of_a_log():
    values = plots.values_of("lsb_current = 4.1e-09\nz_low = 4.4e+05,0.000000e+00\nngbehavior = hsa\n", "case")
    assert values == {"lsb_current": pytest.approx(4.1e-9), "z_low": pytest.approx(4.4e5)}


@pytest.mark.parametrize("line", ["lsb_current = 4.1.2e-09", "lsb_current = 4.1e-09x", "noise_current = nan",
                                  "noise_current = -inf", "noise_current = 1e-9,3e-10"])
def test_garbled_value_fails(line):
    with pytest.raises(plots.PlotError, match="garbled"):
        plots.values_of(f"z_low = 4.4e5\n{line}\n", "case")


def test_failed_measure_fails():
    with pytest.raises(plots.PlotError, match="measures failed"):
        plots.values_of("ugf_hz = 1e5\n meas ac phase_ugf find loop_phase at=ugf_hz failed!\n", "case")


def test_missing_file_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="is missing"):
        plots.read_text(tmp_path / "model.log")


def test_spice_error_in_a_log_fails():
    with pytest.raises(plots.PlotError, match="ngspice error: Error: no such vector diff"):
        plots.clean_log("lsb_current = 4e-9\n\n\nError: no such vector diff\n", "case")
    plots.clean_log("Warning: Source conductance reset to 1.0e3 mho.\n", "case")


# bit error rate

def test_missing_model_log_fails(tmp_path):
    (tmp_path / "spec" / "model" / "tt").mkdir(parents=True)
    with pytest.raises(plots.PlotError, match="model.log is missing"):
        plots.model_corner(tmp_path, "tt")


def test_every_deck_of_the_model_bench_is_read(tmp_path):
    (tmp_path / "model.log").write_text("lsb_current = 4e-9\n")
    (tmp_path / "conversion.sp").write_text("* conversion\n")
    with pytest.raises(plots.PlotError, match="conversion.log is missing"):
        plots.model_values(tmp_path)
    (tmp_path / "conversion.log").write_text("lsb_current = 4e-9\ngm55 = 2.4e-5\n")
    assert plots.model_values(tmp_path) == {"lsb_current": 4e-9, "gm55": 2.4e-5}
    (tmp_path / "conversion.log").write_text("lsb_current = 5e-9\n")
    with pytest.raises(plots.PlotError, match="another value"):
        plots.model_values(tmp_path)


def model_parameters():
    return {
        "lsb": 4e-9, "calibration_offset": 1.25, "transimpedance": 440e3, "tia_time": 0.36e-6,
        "tia_step_time": 0.36e-6, "shift": [1 - math.exp(-time / 0.55e-6) for time in plots.model_bench.SHIFT_TIMES],
        "rb_ohm": 25e3, "noise": 0.5e-9, "noise_low": 0.3e-9, "noise_detector": 0.4e-9, "settled_fit": (8e-9 / 10 ** -5.5, 1.0), "conversion_fit": (5e-9 / 10 ** -5.5, 1.0),
        "signals": {-55.0: (8e-9, 5e-9, 10.0), -50.0: (25.3e-9, 15.8e-9, 10.0)},
        "comparator_delay": 0.4e-6, "step_transistor": 6e-3, "samples": 15,
    }


def test_curve_meets_the_target_at_the_bench_sensitivity():
    parameters = model_parameters()
    sensitivity = plots.model_bench.figures(parameters)["sensitivity_dbm"]
    (rate,) = plots.error_rates(parameters, [sensitivity])
    assert rate == pytest.approx(1e-3, rel=1e-3)
    rates = plots.error_rates(parameters, [sensitivity - 3, sensitivity + 3])
    assert rates[0] > 1e-3 > rates[1]


def test_printed_sensitivity_must_match(tmp_path):
    parameters = model_parameters()
    sensitivity = plots.model_bench.figures(parameters)["sensitivity_dbm"]
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(f"sensitivity_dbm = {sensitivity:.6g}\n")
    assert plots.judged_sensitivity(tmp_path, "tt", parameters) == pytest.approx(sensitivity)
    (folder / "command.log").write_text(f"sensitivity_dbm = {sensitivity + 0.5:.6g}\n")
    with pytest.raises(plots.PlotError, match="rerun"):
        plots.judged_sensitivity(tmp_path, "tt", parameters)
    (folder / "command.log").write_text("model bench failed: ngspice failed (exit 0)\n")
    with pytest.raises(plots.PlotError, match="failed"):
        plots.judged_sensitivity(tmp_path, "tt", parameters)


# trim dies

def test_trim_dies_read_from_the_sample_logs(tmp_path):
    dies = plots.trim_dies(trim_run(tmp_path), "ss_hot", 2)
    assert dies.shape == (2, 3)
    assert list(dies[0]) == pytest.approx([14, 11.7085, 3.11651])


def test_missing_sample_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="ss_hot_sample_3/command.log is missing"):
        plots.trim_dies(trim_run(tmp_path), "ss_hot", 3)


def test_garbled_sample_fails(tmp_path):
    log = trim_run(tmp_path) / "spec" / "trim" / "ss_hot_sample_2" / "command.log"
    log.write_text(log.read_text().replace("no_input_trip_code = 11.7085", "no_input_trip_code = 11.7.085"))
    with pytest.raises(plots.PlotError, match="garbled value of no_input_trip_code"):
        plots.trim_dies(tmp_path, "ss_hot", 2)


def test_sample_without_a_figure_fails(tmp_path):
    log = trim_run(tmp_path) / "spec" / "trim" / "ss_hot_sample_1" / "command.log"
    log.write_text(log.read_text().replace("signal_lsb", "signal_na_lsb"))
    with pytest.raises(plots.PlotError, match="no value for signal_lsb"):
        plots.trim_dies(tmp_path, "ss_hot", 2)


def test_failed_sample_fails(tmp_path):
    log = trim_run(tmp_path) / "spec" / "trim" / "ss_hot_sample_2" / "command.log"
    log.write_text(log.read_text() + "trim bench failed: the parts disagree by 0.2 LSB at code 16\n")
    with pytest.raises(plots.PlotError, match="failed on this die"):
        plots.trim_dies(tmp_path, "ss_hot", 2)


def test_trim_row_of_the_configuration():
    corners, samples = plots.trim_setting(plots.configuration())
    assert corners == ["ss_cold", "ss_hot"] and samples == 30


# reruns

DECK = """* run at tt
.param tdata=173u
.tran 2n 199u 0 20n
.param tdata=211u
.end
"""


def test_waveforms_are_saved_and_written():
    lines = plots.with_waveforms(DECK, ["v(dout)", "v(xrx.yr)"], "receive.txt").splitlines()
    assert lines[2] == ".save v(dout) v(xrx.yr)" and lines[3].startswith(".tran")
    assert lines[-4:] == ["wrdata receive.txt v(dout) v(xrx.yr)", "quit", ".endc", ".end"]
    assert "run" in lines


def test_deck_without_a_transient_fails():
    with pytest.raises(plots.PlotError, match="single .tran"):
        plots.with_waveforms(DECK.replace(".tran", ".op\n*"), ["v(dout)"], "receive.txt")


def test_deck_parameter_takes_the_last_line():
    assert plots.deck_parameter(DECK, "tdata") == pytest.approx(211e-6)
    with pytest.raises(plots.PlotError):
        plots.deck_parameter(DECK, "tbit")


def test_each_loop_vector_is_written():
    deck = ".control\nac dec 40 100 1g\nlet loop = -v(xst)/v(xsc)\nlet loop = -v(xrt)/v(xrc)\n.endc\n"
    text, count = plots.with_loop_data(deck, "loop")
    assert count == 2
    assert "let loop = -v(xrt)/v(xrc)\nwrdata loop2.txt loop" in text
    with pytest.raises(plots.PlotError):
        plots.with_loop_data(".control\nop\n.endc\n", "loop")


def test_spiceinit_needs_hspice_compatibility(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    with pytest.raises(plots.PlotError, match="ngbehavior"):
        plots.spice_init(tmp_path)
    (tmp_path / "spice" / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    assert "hsa" in plots.spice_init(tmp_path)
    with pytest.raises(plots.PlotError, match="is missing"):
        plots.spice_init(tmp_path / "elsewhere")


def test_rerun_must_repeat_the_run():
    plots.same_values({"bits_correct": 6.0, "tready": 1.99e-4}, {"bits_correct": 6.0}, "case")
    with pytest.raises(plots.PlotError, match="bits_correct"):
        plots.same_values({"bits_correct": 5.0}, {"bits_correct": 6.0}, "case")
    with pytest.raises(plots.PlotError, match="tready"):
        plots.same_values({"bits_correct": 6.0}, {"bits_correct": 6.0, "tready": 1.99e-4}, "case")


# waveforms

def test_envelope_of_a_carrier():
    time = np.arange(0, 100e-9, 20e-12)
    centres, amplitude = plots.envelope(time, 0.5 + 2e-3 * np.sin(2 * np.pi * 2.45e9 * time))
    assert len(centres) == 25
    assert amplitude == pytest.approx(2e-3, rel=0.01)


def test_crossover_of_a_single_pole():
    frequency = np.logspace(1, 8, 281)
    gain_db = 20 * np.log10(np.abs(1e4 / (1 + 1j * frequency / 10)))
    assert plots.crossover(frequency, gain_db) == pytest.approx(1e5, rel=1e-3)
    assert np.isnan(plots.crossover(frequency, gain_db - 100))
