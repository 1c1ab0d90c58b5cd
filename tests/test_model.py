import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import receiver  # noqa: E402
sys.path.insert(0, str(ROOT / "benches"))
from spice_files import BenchError, read_values  # noqa: E402


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# error rate

def test_q_function_known_points():
    assert receiver.q_function(0) == pytest.approx(0.5)
    assert receiver.q_function(3.0902) == pytest.approx(1e-3, rel=1e-3)
    assert receiver.q_inverse(1e-3) == pytest.approx(3.0902, abs=1e-3)


def test_error_rate_at_known_ratio():
    noise = 1e-9
    threshold = receiver.q_inverse(1e-3) * noise
    assert receiver.bit_error_rate(2 * threshold, threshold, noise) == pytest.approx(1e-3, rel=1e-6)


def test_memory_raises_the_space_errors():
    noise, threshold = 1e-9, 3e-9
    clean = receiver.bit_error_rate(10e-9, threshold, noise)
    assert receiver.bit_error_rate(10e-9, threshold, noise, memory=1e-9) > 10 * clean


def test_error_rate_needs_noise():
    with pytest.raises(receiver.ModelError):
        receiver.bit_error_rate(1e-9, 1e-9, 0.0)


# sensitivity

def linear(scale):
    return lambda prf_dbm: scale * receiver.power_mw(prf_dbm)


def test_sensitivity_of_a_square_law_detector():
    noise, threshold = 1e-9, 10e-9
    scale = 20e-9 / receiver.power_mw(-55)
    needed = threshold + receiver.q_inverse(2e-3) * noise
    expected = 10 * math.log10(needed / scale)
    assert receiver.sensitivity(linear(scale), threshold, noise) == pytest.approx(expected, abs=0.01)


def test_sensitivity_catches_a_factor_of_two_in_conversion():
    noise, threshold = 1e-9, 10e-9
    scale = 20e-9 / receiver.power_mw(-55)
    base = receiver.sensitivity(linear(scale), threshold, noise)
    assert receiver.sensitivity(linear(2 * scale), threshold, noise) == pytest.approx(base - 3.01, abs=0.02)


def test_sensitivity_catches_a_factor_of_two_in_noise():
    noise, threshold = 1e-9, 10e-9
    scale = 20e-9 / receiver.power_mw(-55)
    base = receiver.sensitivity(linear(scale), threshold, noise)
    doubled = receiver.sensitivity(linear(scale), threshold, 2 * noise)
    margin = receiver.q_inverse(2e-3) * noise
    assert doubled - base == pytest.approx(10 * math.log10((threshold + 2 * margin) / (threshold + margin)), abs=0.02)


def test_sensitivity_out_of_range_fails():
    with pytest.raises(receiver.ModelError):
        receiver.sensitivity(linear(1e-30), 10e-9, 1e-9)


# conversion

def test_power_law_of_square_law_points_in_both_orders():
    points = [(-55.0, 10e-9), (-50.0, 10e-9 * 10 ** 0.5)]
    for order in (points, points[::-1]):
        scale, exponent = receiver.power_law(order)
        assert exponent == pytest.approx(1.0)
        assert receiver.signal_at((scale, exponent), -55.0) == pytest.approx(10e-9)


def test_power_law_rejects_a_sign_error():
    with pytest.raises(receiver.ModelError):
        receiver.power_law([(-55.0, -10e-9), (-50.0, 30e-9)])


def test_square_law_matches_the_weak_inversion_formula():
    thermal = receiver.BOLTZMANN * 300 / receiver.CHARGE
    assert receiver.square_law(1e-6, 10e-3, 1.4, 300) == pytest.approx(1e-6 * 1e-4 / (4 * (1.4 * thermal) ** 2))


def test_emf_of_a_matched_source():
    # 1 mW into 25 ohm needs 0.2236 V rms across the load, twice that as emf, peak
    assert receiver.emf_peak(0.0) == pytest.approx(2 * math.sqrt(2) * math.sqrt(1e-3 * 25))


def test_settled_signal_adds_the_remaining_shift():
    # 1 uA/V of gm, 10 uS of Rb: 1 nA into the gate leaves 0.1 mV still to come, worth 0.1 nA
    assert receiver.settled_signal(5e-9, 0.0, -1e-9, 1e-6, 1e-5) == pytest.approx(5.1e-9)
    assert receiver.settled_signal(5e-9, 1e-3, 0.0, 1e-6, 1e-5) == pytest.approx(4e-9)


# chain dynamics

def test_chain_reaches_the_settled_signal():
    assert receiver.chain_signal(1e-3, 4e-9, 10e-9, 0.4e-6, 0.6e-6) == pytest.approx(10e-9)
    assert receiver.chain_signal(0.0, 4e-9, 10e-9, 0.4e-6, 0.6e-6) == 0.0
    assert receiver.chain_memory(1e-3, 4e-9, 10e-9, 0.4e-6, 0.6e-6) == pytest.approx(0.0, abs=1e-18)


def test_two_poles_with_equal_constants():
    assert receiver.two_poles(1e-6, 1e-6, 1e-6) == pytest.approx(1 - 2 * math.exp(-1))
    assert receiver.two_poles(1e-6, 1e-6, 1.000001e-6) == pytest.approx(1 - 2 * math.exp(-1), rel=1e-5)


def test_equivalent_pole_of_a_known_step():
    assert receiver.equivalent_pole(0.2e-6, 1 - math.exp(-0.5)) == pytest.approx(0.4e-6)
    with pytest.raises(receiver.ModelError):
        receiver.equivalent_pole(0.2e-6, 1.2)


def test_initial_conversion_undoes_the_early_shift():
    settled, conversion, rb_time, early = 10e-9, 4e-9, 0.5e-6, 45e-9
    early_signal = settled - (settled - conversion) * math.exp(-early / rb_time)
    assert receiver.initial_conversion(settled, early_signal, early, rb_time) == pytest.approx(conversion)


# calibration

def test_majority_narrows_the_decision():
    assert receiver.majority_sigma(1.0, 1) == 1.0
    assert receiver.majority_sigma(1.0, 15) == pytest.approx(math.sqrt(math.pi / 30))
    with pytest.raises(receiver.ModelError):
        receiver.majority_sigma(1.0, 4)


def test_low_frequency_noise_is_not_averaged():
    spread = receiver.decision_spread(1.0, 0.6, 10001)
    assert spread == pytest.approx(0.6, rel=0.01)
    with pytest.raises(receiver.ModelError):
        receiver.decision_spread(0.5, 0.6, 3)


def test_highest_threshold_counts_each_part():
    assert receiver.highest_threshold(4e-9, 1, 0.25, 0.1e-9) == pytest.approx(2.25 * 4e-9 + 0.3e-9)
    assert receiver.average_threshold(4e-9, 1, 0.25) == pytest.approx(1.75 * 4e-9)


def test_below_floor_fraction():
    assert receiver.below_floor_fraction(4e-9, 0.25, 0.0) == 0.0
    # a spread far above an lsb errs half the time wherever the trip lies above the offset
    assert receiver.below_floor_fraction(4e-9, 0.25, 1e-6) == pytest.approx(0.75 * 0.5, rel=0.01)
    # without the margin every threshold stands below one lsb somewhere in the code
    assert receiver.below_floor_fraction(4e-9, 0.25, 0.0, margin=0) == pytest.approx(0.75, abs=0.01)


def test_step_error_sign_and_size():
    assert receiver.step_error_db(2.0, 1.0) == pytest.approx(6.02, abs=0.01)
    assert receiver.step_error_db(1.0, 2.0) == pytest.approx(-6.02, abs=0.01)
    with pytest.raises(receiver.ModelError):
        receiver.step_error_db(1.0, -1.0)


# the bench's reading of the simulator

def corner_values():
    values = {
        "lsb_current": 4e-9, "calibration_offset_lsb": 0.25, "z_low": 440e3, "tia_bandwidth_hz": 440e3,
        "noise_current": 1.1e-9, "noise_low_current": 0.6e-9, "noise_detector_current": 0.9e-9,
        "dout_time": 0.9e-6, "cross_time": 0.5e-6, "step_end": 8e-3, "step_quiet": 0.0,
        "baseband_quiet": -5e-3, "baseband_mark": -5e-3 + 0.4 * 440e3 * 12e-9, "baseband_step": 12e-9,
    }
    for tag, scale in (("55", 1.0), ("50", 10 ** 0.5)):
        values.update({
            f"iquiet{tag}": 1e-6, f"iloud{tag}": 1e-6 + 8e-9 * scale, f"board{tag}": -20e-9 * scale,
            f"vbquiet{tag}": 0.52, f"vbloud{tag}": 0.52, f"gm{tag}": 1.2e-5, f"grb{tag}": 4e-5,
            f"gatehigh{tag}": 0.52 + 8e-3 * scale ** 0.5, f"gatelow{tag}": 0.52 - 8e-3 * scale ** 0.5,
        })
    return values


def test_bench_figures_from_known_values():
    bench = load_bench()
    corner = bench.parameters(corner_values(), 1, 22e-12, 15)
    assert corner["rb_time"] == pytest.approx(22e-12 / 4e-5)
    # 20 nA into the gate with 25 kohm of rb leaves 0.5 mV, 6 nA more at 12 us
    assert corner["signals"][-55.0][0] == pytest.approx(8e-9 + 1.2e-5 * 20e-9 / 4e-5)
    assert corner["settled_fit"][1] == pytest.approx(1.0)
    result = bench.figures(corner)
    assert -70 < result["sensitivity_dbm"] < -40
    assert result["sensitivity_average_dbm"] < result["sensitivity_dbm"]
    assert result["lsb_na"] == pytest.approx(4.0)


def test_bench_doubled_conversion_moves_the_sensitivity_by_3_db():
    bench = load_bench()
    base = bench.figures(bench.parameters(corner_values(), 1, 22e-12, 15))["sensitivity_dbm"]
    values = corner_values()
    for tag in ("55", "50"):
        values[f"iloud{tag}"] = values[f"iquiet{tag}"] + 2 * (values[f"iloud{tag}"] - values[f"iquiet{tag}"])
        values[f"board{tag}"] *= 2
    doubled = bench.figures(bench.parameters(values, 1, 22e-12, 15))["sensitivity_dbm"]
    assert doubled - base == pytest.approx(-3.01, abs=0.05)


def test_bench_missing_value_fails():
    bench = load_bench()
    values = corner_values()
    del values["noise_low_current"]
    with pytest.raises(BenchError):
        bench.parameters(values, 1, 22e-12, 15)


def test_bench_late_comparator_fails():
    bench = load_bench()
    values = corner_values()
    values["dout_time"] = 5e-6
    with pytest.raises(BenchError):
        bench.figures(bench.parameters(values, 1, 22e-12, 15))


def test_failed_measure_in_the_log_fails():
    with pytest.raises(BenchError):
        read_values("lsb_current = 4e-9\n meas dc high_code16 find diff at=-4.1E-08 failed!\n")


def test_garbled_log_gives_no_value():
    values = read_values("lsb_current = four nano\nnoise_current 1e-9\n")
    assert "lsb_current" not in values and "noise_current" not in values
    bench = load_bench()
    with pytest.raises(BenchError):
        bench.parameters(values, 1, 22e-12, 15)


def test_sample_count_is_read_once_from_the_rtl(tmp_path):
    bench = load_bench()
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "sar_sequencer.sv").write_text("parameter int FINAL_SAMPLES = 15\n")
    assert bench.final_samples(tmp_path) == 15
    (tmp_path / "rtl" / "sar_sequencer.sv").write_text("parameter int SAR_SAMPLES = 3\n")
    with pytest.raises(BenchError):
        bench.final_samples(tmp_path)


def test_blocking_capacitor_is_read_from_the_board(tmp_path):
    bench = load_bench()
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "board.spice").write_text("cblock a1i a2 22p\n")
    assert bench.blocking_capacitance(tmp_path) == pytest.approx(22e-12)
    (tmp_path / "benches" / "board.spice").write_text("cblock a1i a2 22n\n")
    with pytest.raises(BenchError):
        bench.blocking_capacitance(tmp_path)
