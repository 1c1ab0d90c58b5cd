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


def test_error_rate_judges_marks_and_spaces_at_their_own_thresholds():
    noise, memory = 1e-9, 0.5e-9
    tail = receiver.q_inverse(1e-3) * noise
    space, mark = memory + tail, 10e-9
    # each half errs 1e-3 of its bits, so the rate is 1e-3
    rate = receiver.bit_error_rate(mark + tail, mark, noise, memory, space_threshold=space)
    assert rate == pytest.approx(1e-3, rel=1e-6)
    # swapped, the marks are judged at the low threshold and the spaces at the high one: far fewer errors
    swapped = receiver.bit_error_rate(mark + tail, space, noise, memory, space_threshold=mark)
    assert swapped == pytest.approx(0.5 * receiver.q_function((mark - memory) / noise)
                                    + 0.5 * receiver.q_function((mark + tail - space) / noise))
    assert swapped < 1e-6


def test_error_rate_with_one_threshold_is_the_old_rate():
    noise, threshold = 1e-9, 4e-9
    one = receiver.bit_error_rate(7e-9, threshold, noise, 1e-9)
    assert receiver.bit_error_rate(7e-9, threshold, noise, 1e-9, space_threshold=threshold) == one
    assert one == pytest.approx(0.5 * receiver.q_function(3.0) + 0.5 * receiver.q_function(3.0))


@pytest.mark.parametrize("position", range(5))
def test_error_rate_of_a_garbled_input_fails(position):
    inputs = [7e-9, 4e-9, 1e-9, 1e-9, 3e-9]
    inputs[position] = math.nan
    with pytest.raises(receiver.ModelError):
        receiver.bit_error_rate(*inputs[:4], space_threshold=inputs[4])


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


def test_sensitivity_with_the_spaces_at_a_lower_threshold():
    noise, mark = 1e-9, 10e-9
    tail = receiver.q_inverse(1e-3) * noise
    scale = 20e-9 / receiver.power_mw(-55)
    # the spaces alone err 1e-3 at the lower threshold, so the marks must reach the threshold plus tail
    found = receiver.sensitivity(linear(scale), mark, noise, space_threshold=tail)
    assert found == pytest.approx(10 * math.log10((mark + tail) / scale), abs=0.01)
    # with the spaces at the mark threshold they hardly err, and the marks take the whole 2e-3
    alone = receiver.sensitivity(linear(scale), mark, noise)
    assert alone == pytest.approx(10 * math.log10((mark + receiver.q_inverse(2e-3) * noise) / scale), abs=0.01)
    assert found > alone


def test_sensitivity_search_ends_at_the_highest_checked_power():
    noise, threshold = 1e-9, 10e-9
    needed = threshold + receiver.q_inverse(2e-3) * noise
    # met 0.3 dB below the checked power, found even by steps that don't divide the range
    inside = needed / receiver.power_mw(receiver.HIGHEST_CHECKED_DBM - 0.3)
    found = receiver.sensitivity(linear(inside), threshold, noise, step=0.7)
    assert found == pytest.approx(receiver.HIGHEST_CHECKED_DBM - 0.3, abs=0.01)
    # met 1 dB above it: the model states no rate there
    outside = needed / receiver.power_mw(receiver.HIGHEST_CHECKED_DBM + 1)
    with pytest.raises(receiver.ModelError, match="stays above"):
        receiver.sensitivity(linear(outside), threshold, noise)
    with pytest.raises(receiver.ModelError, match="checked against the transistors"):
        receiver.sensitivity(linear(outside), threshold, noise, highest=-20.0)


def test_sensitivity_of_a_garbled_range_fails():
    with pytest.raises(receiver.ModelError):
        receiver.sensitivity(linear(1e-3), 10e-9, 1e-9, lowest=-50.0, highest=-60.0)
    with pytest.raises(receiver.ModelError):
        receiver.sensitivity(linear(1e-3), 10e-9, 1e-9, step=0.0)


def test_checked_power():
    assert receiver.HIGHEST_CHECKED_DBM == -50.0
    assert receiver.checked_power(-50.0) == -50.0
    assert receiver.checked_power(-70.0) == -70.0
    for power in (-49.99, -45.0, math.nan, math.inf):
        with pytest.raises(receiver.ModelError):
            receiver.checked_power(power)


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
    assert receiver.chain_signal(1e-3, 4e-9, 10e-9, 0.4e-6, 1.0) == pytest.approx(10e-9)
    assert receiver.chain_signal(0.0, 4e-9, 10e-9, 0.4e-6, 0.0) == 0.0
    assert receiver.chain_memory(1e-3, 4e-9, 10e-9, 0.4e-6, 1.0) == pytest.approx(0.0, abs=1e-18)


def test_chain_takes_the_shift_from_its_measured_share():
    # 4 nA of conversion through a settled tia, and 6 nA of shift at a quarter of its way
    assert receiver.chain_signal(1e-3, 4e-9, 10e-9, 0.4e-6, 0.25) == pytest.approx(5.5e-9)
    assert receiver.chain_memory(1e-3, 4e-9, 10e-9, 0.4e-6, 0.25) == pytest.approx(4.5e-9)
    # the shift's share and the conversion count apart, so swapping them moves the signal
    assert receiver.chain_signal(1e-3, 6e-9, 10e-9, 0.4e-6, 0.25) == pytest.approx(7e-9)


def test_normalized_step_of_a_known_response():
    assert receiver.normalized_step(1e-3, [1.5e-3, 2e-3, 3e-3], 3e-3) == pytest.approx([0.25, 0.5, 1.0])
    # a falling output is normalized by its own change, in either direction
    assert receiver.normalized_step(3e-3, [2.5e-3, 1e-3], 1e-3) == pytest.approx([0.25, 1.0])
    for garbled in ((1e-3, [2e-3], 1e-3), (1e-3, [math.nan], 2e-3), (math.nan, [1e-3], 2e-3)):
        with pytest.raises(receiver.ModelError):
            receiver.normalized_step(*garbled)


def test_step_share_interpolates_between_samples():
    times, shares = [1e-6, 2e-6, 4e-6], [0.2, 0.6, 1.0]
    assert receiver.step_share(times, shares, 1.5e-6) == pytest.approx(0.4)
    assert receiver.step_share(times, shares, 3e-6) == pytest.approx(0.8)
    assert receiver.step_share(times, shares, 0.5e-6) == pytest.approx(0.1)
    assert receiver.step_share(times, shares, 0.0) == 0.0
    assert receiver.step_share(times, shares, 4e-6) == pytest.approx(1.0)
    with pytest.raises(receiver.ModelError):
        receiver.step_share(times, shares, 5e-6)
    for garbled in (([2e-6, 1e-6], [0.2, 0.6]), ([1e-6], [0.2]), ([1e-6, 2e-6], [0.2])):
        with pytest.raises(receiver.ModelError):
            receiver.step_share(*garbled, 1.5e-6)


def test_equivalent_pole_of_a_known_step():
    assert receiver.equivalent_pole(0.2e-6, 1 - math.exp(-0.5)) == pytest.approx(0.4e-6)
    with pytest.raises(receiver.ModelError):
        receiver.equivalent_pole(0.2e-6, 1.2)


def test_initial_conversion_undoes_the_early_shift():
    settled, conversion, reached = 10e-9, 4e-9, 0.1
    early_signal = conversion + (settled - conversion) * reached
    assert receiver.initial_conversion(settled, early_signal, reached) == pytest.approx(conversion)
    assert receiver.initial_conversion(settled, early_signal, 0.0) == pytest.approx(early_signal)
    with pytest.raises(receiver.ModelError):
        receiver.initial_conversion(settled, early_signal, 1.0)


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


def test_lowest_threshold_counts_each_part():
    assert receiver.lowest_threshold(4e-9, 1, 0.25, 0.1e-9) == pytest.approx(1.25 * 4e-9 - 0.3e-9)
    assert receiver.lowest_threshold(4e-9, 1, 0.25, 0.1e-9, sigmas=1.0) == pytest.approx(1.25 * 4e-9 - 0.1e-9)
    # one lsb of quantisation and six sigmas apart, the average midway
    highest = receiver.highest_threshold(4e-9, 1, 0.25, 0.1e-9)
    lowest = receiver.lowest_threshold(4e-9, 1, 0.25, 0.1e-9)
    assert highest - lowest == pytest.approx(4e-9 + 0.6e-9)
    assert (highest + lowest) / 2 == pytest.approx(receiver.average_threshold(4e-9, 1, 0.25))


@pytest.mark.parametrize("garbled", [(0.0, 1, 0.25, 0.1e-9), (4e-9, 1, 0.25, -0.1e-9), (4e-9, 1, math.nan, 0.1e-9),
                                     (4e-9, math.nan, 0.25, 0.1e-9)])
def test_lowest_threshold_of_a_garbled_input_fails(garbled):
    with pytest.raises(receiver.ModelError):
        receiver.lowest_threshold(*garbled)


def test_lowest_threshold_is_the_edge_of_the_below_floor_count():
    # without spread the lowest threshold stands the codes above the trip and the offset above the floor, so one
    # code leaves none below one lsb and none leaves the share of a code below the offset's complement
    assert receiver.lowest_threshold(4e-9, 1, 0.25, 0.0) / 4e-9 == pytest.approx(1.25)
    assert receiver.below_floor_fraction(4e-9, 0.25, 0.0, above_trip=1) == 0.0
    assert receiver.lowest_threshold(4e-9, 0, 0.25, 0.0) / 4e-9 < 1.0
    assert receiver.below_floor_fraction(4e-9, 0.25, 0.0, above_trip=0) > 0.0


def test_below_floor_fraction():
    assert receiver.below_floor_fraction(4e-9, 0.25, 0.0, above_trip=1) == 0.0
    # a spread far above an lsb errs half the time wherever the trip lies above the offset
    assert receiver.below_floor_fraction(4e-9, 0.25, 1e-6, above_trip=1) == pytest.approx(0.75 * 0.5, rel=0.01)
    # without a code above the trip every threshold stands below one lsb somewhere in the code
    assert receiver.below_floor_fraction(4e-9, 0.25, 0.0, above_trip=0) == pytest.approx(0.75, abs=0.01)
    # unless the offset holds the lsb itself
    assert receiver.below_floor_fraction(4e-9, 1.25, 0.0, above_trip=0) == 0.0
    assert receiver.below_floor_fraction(4e-9, 1.25, 1e-6, above_trip=0) == pytest.approx(
        receiver.below_floor_fraction(4e-9, 0.25, 1e-6, above_trip=1))


def test_step_error_sign_and_size():
    assert receiver.step_error_db(2.0, 1.0) == pytest.approx(6.02, abs=0.01)
    assert receiver.step_error_db(1.0, 2.0) == pytest.approx(-6.02, abs=0.01)
    with pytest.raises(receiver.ModelError):
        receiver.step_error_db(1.0, -1.0)


# the bench's reading of the simulator

def shift_values(constant, gate_constant=0.1e-6, output=0.0, change=-1e-3):
    """Measures of a single-pole response to Rb's rectified current at both nodes."""
    bench = load_bench()
    values = {"shift_quiet": output, "shift_settled": output + change, "gate_quiet": 0.0, "gate_settled": 1e-3}
    for index, time in enumerate(bench.SHIFT_TIMES):
        values[f"shift{index:02d}"] = output + change * (1 - math.exp(-time / constant))
        values[f"gate{index:02d}"] = 1e-3 * (1 - math.exp(-time / gate_constant))
    return values


def corner_values():
    values = {
        "lsb_current": 4e-9, "calibration_offset_lsb": 1.25, "z_low": 440e3, "tia_bandwidth_hz": 440e3,
        "noise_current": 0.5e-9, "noise_low_current": 0.3e-9, "noise_detector_current": 0.4e-9,
        "dout_time": 0.9e-6, "cross_time": 0.5e-6, "step_end": 8e-3, "step_quiet": 0.0,
        "baseband_quiet": -5e-3, "baseband_mark": -5e-3 + 0.4 * 440e3 * 12e-9, "baseband_step": 12e-9,
    }
    values.update(shift_values(0.6e-6))
    for tag, scale in (("55", 1.0), ("50", 10 ** 0.5)):
        values.update({
            f"iquiet{tag}": 1e-6, f"iloud{tag}": 1e-6 + 8e-9 * scale, f"board{tag}": -20e-9 * scale,
            f"vbquiet{tag}": 0.52, f"vbloud{tag}": 0.52, f"gm{tag}": 1.2e-5, f"grb{tag}": 4e-5,
            f"gatehigh{tag}": 0.52 + 8e-3 * scale ** 0.5, f"gatelow{tag}": 0.52 - 8e-3 * scale ** 0.5,
        })
    return values


def test_bench_figures_from_known_values():
    bench = load_bench()
    corner = bench.parameters(corner_values(), 1, 15)
    assert bench.shift_reached(corner, 0.6e-6) == pytest.approx(1 - math.exp(-1), abs=1e-3)
    # 20 nA into the gate with 25 kohm of rb leaves 0.5 mV, 6 nA more at 12 us
    assert corner["signals"][-55.0][0] == pytest.approx(8e-9 + 1.2e-5 * 20e-9 / 4e-5)
    assert corner["settled_fit"][1] == pytest.approx(1.0)
    result = bench.figures(corner)
    assert -70 < result["sensitivity_dbm"] < -50
    assert result["sensitivity_average_dbm"] < result["sensitivity_dbm"]
    assert result["lsb_na"] == pytest.approx(4.0)


def test_bench_doubled_conversion_moves_the_sensitivity_by_3_db():
    bench = load_bench()
    base = bench.figures(bench.parameters(corner_values(), 1, 15))["sensitivity_dbm"]
    values = corner_values()
    for tag in ("55", "50"):
        values[f"iloud{tag}"] = values[f"iquiet{tag}"] + 2 * (values[f"iloud{tag}"] - values[f"iquiet{tag}"])
        values[f"board{tag}"] *= 2
    doubled = bench.figures(bench.parameters(values, 1, 15))["sensitivity_dbm"]
    assert doubled - base == pytest.approx(-3.01, abs=0.05)


def test_bench_missing_value_fails():
    bench = load_bench()
    values = corner_values()
    del values["noise_low_current"]
    with pytest.raises(BenchError):
        bench.parameters(values, 1, 15)


def test_bench_late_comparator_fails():
    bench = load_bench()
    values = corner_values()
    values["dout_time"] = 5e-6
    with pytest.raises(BenchError):
        bench.figures(bench.parameters(values, 1, 15))


def test_failed_measure_in_the_log_fails():
    with pytest.raises(BenchError):
        read_values("lsb_current = 4e-9\n meas dc high_code16 find diff at=-4.1E-08 failed!\n")


def test_garbled_log_gives_no_value():
    values = read_values("lsb_current = four nano\nnoise_current 1e-9\n")
    assert "lsb_current" not in values and "noise_current" not in values
    bench = load_bench()
    with pytest.raises(BenchError):
        bench.parameters(values, 1, 15)


def test_sample_count_is_read_once_from_the_rtl(tmp_path):
    bench = load_bench()
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "sar_sequencer.sv").write_text("parameter int FINAL_SAMPLES = 15\n")
    assert bench.final_samples(tmp_path) == 15
    (tmp_path / "rtl" / "sar_sequencer.sv").write_text("parameter int SAR_SAMPLES = 3\n")
    with pytest.raises(BenchError):
        bench.final_samples(tmp_path)


def test_bench_without_a_shift_sample_fails():
    bench = load_bench()
    values = corner_values()
    del values["shift07"]
    with pytest.raises(BenchError, match="shift07"):
        bench.parameters(values, 1, 15)
    values = corner_values()
    values["shift_settled"] = values["shift_quiet"]
    with pytest.raises(receiver.ModelError):
        bench.parameters(values, 1, 15)


def test_bench_slower_shift_weakens_the_marks_and_lifts_the_spaces():
    bench = load_bench()
    fast = bench.parameters({**corner_values(), **shift_values(0.3e-6)}, 1, 15)
    slow = bench.parameters({**corner_values(), **shift_values(1.2e-6)}, 1, 15)
    signal_fast, memory_fast, _, _ = bench.decision(fast)
    signal_slow, memory_slow, _, _ = bench.decision(slow)
    assert signal_slow(-55.0) < signal_fast(-55.0)
    assert memory_slow(-55.0) > memory_fast(-55.0)
    # 3.1 us after a settled mark a 1.2 us shift keeps exp(-3.1 / 1.2) of itself
    time = bench.DECISION - slow["comparator_delay"]
    shift = receiver.signal_at(slow["settled_fit"], -55.0) - receiver.signal_at(slow["conversion_fit"], -55.0)
    assert memory_slow(-55.0) == pytest.approx(shift * math.exp(-time / 1.2e-6), rel=0.02)
    printed, missing = bench.printout(slow)
    assert missing == []
    assert printed["shift_left_at_decision"] == pytest.approx(math.exp(-time / 1.2e-6), rel=0.02)


def test_bench_thresholds_of_the_corner():
    bench = load_bench()
    corner = bench.parameters(corner_values(), 1, 15)
    highest, lowest, spread = bench.thresholds(corner)
    assert spread == pytest.approx(receiver.decision_spread(0.5e-9, 0.3e-9, 15))
    assert highest == pytest.approx((2.25) * 4e-9 + 3 * spread)
    assert lowest == pytest.approx((1.25) * 4e-9 - 3 * spread)
    result = bench.figures(corner)
    assert result["threshold_highest_lsb"] == pytest.approx(highest / 4e-9)
    assert result["threshold_lowest_lsb"] == pytest.approx(lowest / 4e-9)


def test_bench_judges_marks_high_and_spaces_low():
    bench = load_bench()
    corner = bench.parameters(corner_values(), 1, 15)
    signal, memory, highest, _ = bench.decision(corner)
    _, lowest, _ = bench.thresholds(corner)
    noise = corner["noise"]
    for power in (-60.0, -55.0, -50.0):
        expected = (0.5 * receiver.q_function((lowest - memory(power)) / noise)
                    + 0.5 * receiver.q_function((signal(power) - highest) / noise))
        assert bench.error_rate(corner, power) == pytest.approx(expected, rel=1e-9)
        # the judgement takes the worse threshold for each half, so it errs at least as often as either alone
        assert bench.error_rate(corner, power) >= bench.error_rate(corner, power, highest)
        assert bench.error_rate(corner, power) >= bench.error_rate(corner, power, lowest)
    # at the printed sensitivity the judgement meets the target
    found = bench.figures(corner)["sensitivity_dbm"]
    assert bench.error_rate(corner, found) == pytest.approx(1e-3, rel=1e-3)


def test_bench_error_rates_at_each_threshold():
    bench = load_bench()
    corner = bench.parameters(corner_values(), 1, 15)
    signal, memory, highest, _ = bench.decision(corner)
    _, lowest, _ = bench.thresholds(corner)
    noise = corner["noise"]
    result = bench.figures(corner)
    for power, name in ((-55.0, "55"), (-50.0, "50")):
        for threshold, which in ((highest, "highest"), (lowest, "lowest")):
            expected = receiver.bit_error_rate(signal(power), threshold, noise, memory(power))
            assert result[f"ber_{name}dbm_{which}"] == pytest.approx(expected, rel=1e-9)
        assert result[f"ber_{name}dbm"] == pytest.approx(bench.error_rate(corner, power), rel=1e-9)
    # at -50 dBm the marks clear both thresholds and the memory of the marks lifts the spaces over the low one
    assert result["ber_50dbm_lowest"] > 100 * result["ber_50dbm_highest"]
    assert result["ber_50dbm"] == pytest.approx(result["ber_50dbm_lowest"], rel=1e-6)


def test_bench_states_no_rate_above_the_checked_power():
    bench = load_bench()
    corner = bench.parameters(corner_values(), 1, 15)
    bench.error_rate(corner, receiver.HIGHEST_CHECKED_DBM)
    for power in (-49.5, -45.0, math.nan):
        with pytest.raises(receiver.ModelError):
            bench.error_rate(corner, power)
    with pytest.raises(receiver.ModelError):
        bench.error_rates(corner, (-55.0, -45.0))
    result, _ = bench.printout(corner)
    assert result["highest_checked_dbm"] == receiver.HIGHEST_CHECKED_DBM
    powers = [-float(name.split("_")[1][:-3]) for name in result if name.startswith("ber_")]
    assert len(powers) == 6 and max(powers) == receiver.HIGHEST_CHECKED_DBM
    assert result["sensitivity_dbm"] <= receiver.HIGHEST_CHECKED_DBM
    assert result["sensitivity_average_dbm"] <= receiver.HIGHEST_CHECKED_DBM


def test_bench_step_is_taken_at_the_highest_checked_power():
    bench = load_bench()
    assert max(bench.POWERS) == receiver.HIGHEST_CHECKED_DBM
    deck = bench.receiver_deck("h.spice", "n.spice", Path("/r"), 1.8, {
        "detector": ["i(a)"], "gm": "@m[gm]", "rb": "@m[gds]"}, ["m1"])
    # the deck's gain takes the second run 5 dB above the first, and the rectified current is off outside its run
    assert f"alter vgain dc = {10 ** 0.25:.9g}" in deck
    assert "vrect rectsize 0 dc 0" in deck and "brect xrx.vb rfin i=v(rectsize)*v(stepon)" in deck
    assert deck.index(f"alter vrect dc = {bench.RECTIFIED:.6g}") < deck.index("meas tran shift00 ") < deck.index(
        "alter vrect dc = 0") < deck.index("* -55 dbm")
    assert "meas tran gm50 " in deck and "meas tran grb55 " in deck


def test_bench_without_a_sensitivity_prints_the_rest_and_the_reason():
    bench = load_bench()
    values = corner_values()
    # noise of a quarter of an lsb leaves the lowest threshold 2.7 sigmas above the no-input level, so the spaces
    # alone err 1.6e-3 of the bits and no power up to the checked one meets 1e-3
    values.update({"noise_current": 1.1e-9, "noise_low_current": 0.6e-9, "noise_detector_current": 0.9e-9})
    corner = bench.parameters(values, 1, 15)
    _, lowest, _ = bench.thresholds(corner)
    assert 0.5 * receiver.q_function(lowest / 1.1e-9) > 1e-3
    with pytest.raises(receiver.OutOfRange):
        bench.figures(corner)
    result, missing = bench.printout(corner)
    assert missing == ["no sensitivity_dbm: the error rate stays above 0.001 up to -50 dBm"]
    assert "sensitivity_dbm" not in result and "margin_sigmas" not in result
    assert "sensitivity_average_dbm" in result and "step_error_db" in result and "ber_55dbm" in result
