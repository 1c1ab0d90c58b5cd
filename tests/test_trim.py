import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import trim  # noqa: E402


VDD = 1.8


def synthetic(no_input=13.3, lsb=2e-3, offset=0.4e-3, code=16, signal_lsb=2.6, cal_shift=1.15, lsb_amps=5e-9,
              weights=(1, 2, 4, 8, 16)):
    """ngspice values of a die whose comparator trips at YR - YS = offset.

    no_input and cal_shift are currents in units of lsb_amps, weights the bits' currents in the same unit, and lsb
    the YR - YS of lsb_amps.
    """
    values = {}
    bits = np.asarray(weights) * lsb_amps
    level = lambda codes: (trim.dac_currents(bits, codes) / lsb_amps - no_input) * lsb + offset
    # the window as trim_cosim places it, six codes below the trip code
    trip = code - trim.THRESHOLD_ABOVE_TRIP
    lowest = min(max(trip - 6, 0), trim.CODES - trim.WINDOW)
    codes = lowest + np.arange(trim.WINDOW)
    low = level(codes)
    high = low - cal_shift * lsb
    for index in range(trim.WINDOW):
        values[f"dlo{index:02d}"] = low[index]
        values[f"dhi{index:02d}"] = high[index]
        values[f"clo{index:02d}"] = VDD if low[index] < offset else 0.0
        values[f"chi{index:02d}"] = VDD if high[index] < offset else 0.0
    for bit in range(5):
        values[f"bit{bit}"] = VDD if (code >> bit) & 1 else 0.0
        values[f"wfirst{bit}"] = VDD if (codes[0] >> bit) & 1 else 0.0
        values[f"wlast{bit}"] = VDD if (codes[-1] >> bit) & 1 else 0.0
        values[f"ibit{bit}"] = bits[bit]
    values["dcal"] = values["dmid"] = values["dfix"] = level(trim.FIXED_CODE) - cal_shift * lsb
    values["dfine"] = offset
    values["fine_low"], values["fine_high"] = offset - 0.05 * lsb, offset + 0.05 * lsb
    # half the signal from the direct conversion, half from rb's settled shift
    values["iquiet"] = 1e-6
    values["iloud"] = 1e-6 + signal_lsb * lsb_amps / 2
    values["gm"], values["grb"] = 25e-6, 50e-6
    values["iboard"] = -signal_lsb * lsb_amps / 2 * values["grb"] / values["gm"]
    values["vbquiet"] = values["vbloud"] = 0.52
    values["iscalquiet"] = 1e-6
    values["iscalloud"] = 1e-6 + 0.1 * lsb_amps
    values["gatecal"], values["gateready"] = 0.0, 0.02 * lsb_amps / values["gm"]
    values["readyend"] = VDD
    return values


def test_emf_of_available_power():
    assert trim.emf_peak(-55) == pytest.approx(0.7953e-3, rel=1e-3)
    assert trim.emf_peak(-50) == pytest.approx(1.4142e-3, rel=1e-3)


def test_crossing_interpolates():
    assert trim.crossing([0.0, 1.0, 2.0, 4.0], 3.0) == pytest.approx(2.5)
    assert trim.crossing([0.0, 1.0, 2.0], -0.5) == pytest.approx(-0.5)
    assert trim.crossing([0.0, 1.0, 2.0], 2.5) == pytest.approx(2.5)


def test_crossing_refuses_a_falling_sweep():
    with pytest.raises(trim.BenchError):
        trim.crossing([2.0, 1.0, 0.0], 0.5)


def test_comparator_threshold_in_either_order():
    points = [(0.1, True), (0.3, False), (-0.2, True), (0.5, False)]
    assert trim.comparator_threshold(points) == pytest.approx((0.2, 0.2))
    assert trim.comparator_threshold(points[::-1]) == pytest.approx((0.2, 0.2))


def test_comparator_that_never_flips_has_no_bracket():
    threshold, width = trim.comparator_threshold([(0.1, True), (0.2, True)])
    assert np.isnan(threshold) and np.isnan(width)


def test_first_low():
    assert trim.first_low([True, True, False, True]) == 2
    assert trim.first_low([True, True]) == 2


def test_figures_of_a_known_die():
    result = trim.figures(synthetic(), VDD)
    assert result["threshold_code"] == 16
    assert result["lsb_mv"] == pytest.approx(2.0, rel=1e-6)
    # trip with cal high at 14.45, so codes up to 14 are below it and the trip code is 15
    assert result["sweep_trip_code"] == 15
    assert result["sar_error_lsb"] == pytest.approx(16 - trim.THRESHOLD_ABOVE_TRIP - 15)
    assert result["no_input_trip_code"] == pytest.approx(13.3, abs=1e-9)
    assert result["floor_margin_lsb"] == pytest.approx(2.7, abs=1e-9)
    assert result["signal_margin_lsb"] == pytest.approx(2.6 - 2.7, abs=1e-9)
    assert result["calibration_offset_lsb"] == pytest.approx(1.15)
    assert result["threshold_step_lsb"] == pytest.approx(1.0)
    assert result["transimpedance_residual_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert result["scal_carrier_lsb"] == pytest.approx(0.1)
    assert result["scal_injection_lsb"] == pytest.approx(0.02)


def test_floor_margin_is_a_current_where_the_msb_is_light():
    # the msb 0.6 LSB light: code 16 stands 0.4 of code 15's current above it, and the floor 0.1 below code 15
    weights = (1, 2, 4, 8, 15.4)
    lsb = sum(weights) / 31
    result = trim.figures(synthetic(no_input=14.9, code=16, weights=weights), VDD)
    assert result["lsb_na"] == pytest.approx(5 * lsb)
    assert result["floor_margin_lsb"] == pytest.approx(0.5 / lsb)
    assert result["threshold_step_lsb"] == pytest.approx(0.4 / lsb)
    assert result["carry_16_step_lsb"] == pytest.approx(0.4 / lsb)
    assert result["carry_24_step_lsb"] == pytest.approx(1.0 / lsb)
    assert result["no_input_trip_code"] == pytest.approx(14.9)


def test_floor_margin_follows_the_transimpedance():
    # the same currents at twice the volts per amp give the same margin
    for lsb in (2e-3, 4e-3):
        assert trim.figures(synthetic(lsb=lsb), VDD)["floor_margin_lsb"] == pytest.approx(2.7)


def test_least_margins_of_an_ideal_dac():
    ideal = (1, 2, 4, 8, 16)
    assert list(trim.least_margins(ideal, 0.15, 1).values()) == pytest.approx([1.15] * 30)
    assert list(trim.least_margins(ideal, 1.15, 0).values()) == pytest.approx([1.15] * 31)
    assert sorted(trim.least_margins(ideal, 0.15, 1)) == list(range(2, 32))


def test_least_margin_takes_the_shortest_carry_in_either_order():
    # one code above the trip: the msb light against the 8 heavy, then the other way round
    for weights, worst, carry in (((1, 2, 4, 8, 15.3), 0.3, 16), ((1, 2, 4, 7.5, 16), 0.5, 24)):
        least = trim.least_margins(weights, 0.15, 1)
        assert min(least.values()) == pytest.approx(worst + 0.15)
        assert least[carry] == pytest.approx(worst + 0.15)


def test_least_margin_of_the_die_is_its_offset_whatever_its_steps():
    # the calibration offset holds the first lsb, so the threshold is the trip code and no step stands in the margin
    assert trim.THRESHOLD_ABOVE_TRIP == 0
    for weights in ((1, 2, 4, 8, 15.3), (1, 2, 4, 7.5, 16)):
        result = trim.figures(synthetic(weights=weights), VDD)
        assert result["least_floor_margin_lsb"] == pytest.approx(result["calibration_offset_lsb"])
        assert result["calibration_offset_lsb"] == pytest.approx(1.15 * 31 / sum(weights))


def test_transimpedance_of_a_known_line():
    slope, residual = trim.transimpedance([1.0, 3.0, 5.2], [0.0, 1.0, 2.0])
    assert slope == pytest.approx(2.1)
    assert residual == pytest.approx(0.0667, abs=1e-3)
    with pytest.raises(trim.BenchError):
        trim.transimpedance([3.0, 2.0, 1.0], [0.0, 1.0, 2.0])


def test_no_input_level_between_codes():
    # the fine level resolves fractions of an lsb that bracketing at dac steps cannot
    for level in (13.02, 13.48, 13.97):
        result = trim.figures(synthetic(no_input=level), VDD)
        assert result["no_input_trip_code"] == pytest.approx(level, abs=1e-9)


def test_die_out_of_range_still_prints_its_level():
    # the comparator never flips in the sweeps and ready stays low, yet the servo finds the trip
    values = synthetic(no_input=-2.4)
    values["readyend"] = 0.0
    del values["gatecal"], values["gateready"]
    result = trim.figures(values, VDD)
    assert result["no_input_trip_code"] == pytest.approx(-2.4, abs=1e-9)
    assert np.isnan(result["scal_injection_lsb"]) and np.isnan(result["comparator_bracket_lsb"])
    assert result["ready"] == 0


def test_settled_signal_adds_rb_shift():
    # 20 nA out of g through the blocking capacitor, rb of 20 kOhm and gm of 25 uS settle 10 nA more
    assert trim.settled_signal(8e-9, 0.0, -20e-9, 25e-6, 50e-6) == pytest.approx(18e-9)
    assert trim.settled_signal(8e-9, 0.0, 0.0, 25e-6, 50e-6) == pytest.approx(8e-9)
    # vb pulled down 100 uV by rb's current comes back once g has settled
    assert trim.settled_signal(8e-9, -100e-6, -20e-9, 25e-6, 50e-6) == pytest.approx(20.5e-9)


def test_signal_sign_matters():
    # a carrier that lowers YS instead of raising it must read as a negative signal
    values = synthetic(signal_lsb=-2.6)
    result = trim.figures(values, VDD)
    assert result["signal_lsb"] == pytest.approx(-2.6, rel=1e-6)


def test_sar_error_sign():
    early = trim.figures(synthetic(code=14), VDD)
    late = trim.figures(synthetic(code=17), VDD)
    assert early["sar_error_lsb"] == pytest.approx(14 - trim.THRESHOLD_ABOVE_TRIP - 15)
    assert late["sar_error_lsb"] == pytest.approx(17 - trim.THRESHOLD_ABOVE_TRIP - 15)
    assert early["sar_error_lsb"] < 0 < late["sar_error_lsb"]


def test_read_values_takes_measures():
    text = "dhi00               =  1.234000e-03\nnoise line\ntmsb = 2.5e-05 at= 1\n"
    assert trim.read_values(text) == {"dhi00": 1.234e-3, "tmsb": 2.5e-5}


def test_failed_measure_fails():
    with pytest.raises(trim.BenchError):
        trim.read_values("meas tran dhi00 find v(x) at=1: measure failed!\nError: measure  dhi00  :\n")


def test_missing_value_fails():
    values = synthetic()
    del values["dlo07"]
    with pytest.raises(trim.BenchError):
        trim.figures(values, VDD)
    values = synthetic()
    del values["ibit2"]
    with pytest.raises(KeyError):
        trim.figures(values, VDD)


def test_garbled_log_gives_no_figures():
    with pytest.raises(trim.BenchError):
        trim.figures(trim.read_values("dhi00 = x1\ngarbage\n"), VDD)


def dac_netlist(bits=range(5)):
    lines = []
    for bit in bits:
        lines += [f"XMU{bit}_{index} unit{bit} GATE VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1" for index in range(1 << bit)]
        lines += [f"XMC{bit} top{bit} cascode unit{bit} VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1",
                  f"XMS{bit} XR D{bit} top{bit} VSS sky130_fd_pr__nfet_01v8 L=0.5\n+ W=1",
                  f"XMD{bit} VDD d{bit}_n top{bit} VSS sky130_fd_pr__nfet_01v8 L=0.5"]
    return "\n".join(lines) + "\n"


NETLIST = """.subckt det_core GS GR XS XR YS YR VSS
XMDET XS GS VSS VSS sky130_fd_pr__nfet_01v8 l=0.775 w=15.5
XMREP XR GR VSS VSS sky130_fd_pr__nfet_01v8 l=0.775 w=15.5
.ends
.subckt gate_bias G VB VBP SCAL_GATE VDD VSS RB_GATE
XMSCAL G SCAL_GATE VB VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5
XMRB G RB_GATE VB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4
.ends
.subckt trim_dac XS XR D4 D3 D2 D1 D0 CAL VBN VBP VDD VSS GATE
""" + dac_netlist() + """.ends
"""

TOP = "xdac XS XR D4 D3 D2 D1 D0 CAL VBN VBP VDD VSS DAC_GATE trim_dac\n"

UNCASCODED = NETLIST.replace("XMC4 top4 cascode unit4", "XMC9 top9 cascode unit9").replace(" unit4 GATE", " top4 GATE")


def test_probes_read_the_msb_through_its_cascode():
    probe = trim.probes(NETLIST, TOP)
    assert probe["detector"] == ["@m.xrx.xcore.xmdet.msky130_fd_pr__nfet_01v8[id]"]
    assert probe["bits"][4] == ["@m.xrx.xdac.xmc4.msky130_fd_pr__nfet_01v8[id]"]
    assert probe["bits"][0] == ["@m.xrx.xdac.xmc0.msky130_fd_pr__nfet_01v8[id]"]
    assert probe["rb"] == "@m.xrx.xgate.xmrb.msky130_fd_pr__nfet_01v8[gds]"
    assert probe["unit"][1:3] == ["unit4", "GATE"]


def test_unit_gate_is_named_by_the_top_level_where_it_is_a_port():
    assert trim.probes(NETLIST, TOP)["unit_gate"] == "xrx.dac_gate"
    internal = NETLIST.replace("VDD VSS GATE\n", "VDD VSS\n")
    assert trim.probes(internal, TOP)["unit_gate"] == "xrx.xdac.gate"


def test_unit_gate_port_without_its_instance_fails():
    with pytest.raises(trim.BenchError):
        trim.probes(NETLIST, "xgate RFIN VB VBP CAL VDD VSS RB_GATE gate_bias\n")
    with pytest.raises(trim.BenchError):
        trim.probes(NETLIST, TOP.replace(" DAC_GATE", ""))


def test_probes_read_uncascoded_units():
    probe = trim.probes(UNCASCODED, TOP)
    assert len(probe["bits"][4]) == 16
    assert "@m.xrx.xdac.xmu4_0.msky130_fd_pr__nfet_01v8[id]" in probe["bits"][4]
    assert not any("xmu3" in sink or "xms4" in sink for sink in probe["bits"][4])


def test_probes_refuse_a_dac_with_a_bit_of_the_wrong_weight():
    with pytest.raises(trim.BenchError):
        trim.probes(NETLIST.replace("XMU4_3 unit4", "XMU4_3 unit3"), TOP)
    with pytest.raises(trim.BenchError):
        trim.probes(NETLIST.replace("XMU1_1 unit1", "XMU1_1 unit0"), TOP)


def test_probes_refuse_a_dac_without_a_bit():
    with pytest.raises(trim.BenchError):
        trim.probes(NETLIST.replace("XMS2 XR D2", "XMS2 XR D5"), TOP)


def test_probes_refuse_a_gate_bias_without_rb():
    with pytest.raises(trim.BenchError):
        trim.probes(NETLIST.replace("XMRB G RB_GATE VB", "XMRB G RB_GATE VX"), TOP)
    # rb is known by its gate, not as the device that Scal's gate does not drive
    with pytest.raises(trim.BenchError):
        trim.probes(NETLIST.replace("XMRB G RB_GATE VB", "XMRB G RB_BIAS VB"), TOP)
    with pytest.raises(trim.BenchError):
        trim.probes(NETLIST.replace("XMSCAL G SCAL_GATE VB", "XMSCAL G RB_GATE VB"), TOP)


def test_signal_in_lsb_uses_the_unit_current():
    # twice the unit current halves the signal in LSB
    assert trim.figures(synthetic(lsb_amps=10e-9, signal_lsb=2.6), VDD)["signal_lsb"] == pytest.approx(2.6, rel=1e-6)
    values = synthetic()
    for bit in range(5):
        values[f"ibit{bit}"] *= 2
    assert trim.figures(values, VDD)["signal_lsb"] == pytest.approx(1.3, rel=1e-6)


def test_deck_runs_the_servo_only_in_its_part():
    text = trim.deck("h.spice", "n.spice", Path("/root"), VDD, trim.probes(NETLIST, TOP))
    assert "btest xrx.xr 0 i=-v(fine)*v(servo)*i(vunit)" in text
    assert "xunit unitd xrx.dac_gate 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1" in text
    assert "meas tran ibit0 avg ibit0sum" in text
    assert trim.FINE_START < trim.FIXED_START < trim.RELEASE < trim.CARRIER_START


def test_forcing_waits_for_ready():
    # readyend is read 1 us before forcing, and the gate's shift is averaged over the microsecond after READY
    assert trim.READY_BY + trim.GATE_WINDOW < trim.FORCE_START - 1e-6
    assert trim.REQUEST < trim.READY_BY < trim.SWEEP_HIGH


def test_calibration_reading_precedes_the_first_sample():
    # code 16 stays from the rise of CAL until its first sample 19.5 cycles later, read as the sweeps are
    assert trim.MSB_DECISION == pytest.approx(19.5e-6 - trim.SETTLED)


def test_window_is_read_from_the_dac_pins():
    result = trim.figures(synthetic(code=16), VDD)
    assert result["window_code"] == 16 - trim.THRESHOLD_ABOVE_TRIP - 6
    top = trim.figures(synthetic(no_input=29.6, code=31), VDD)
    assert top["window_code"] == trim.CODES - trim.WINDOW
    assert top["no_input_trip_code"] == pytest.approx(29.6, abs=1e-9)


def test_window_of_the_wrong_length_fails():
    values = synthetic()
    values["wlast0"] = VDD - values["wlast0"]
    with pytest.raises(trim.BenchError):
        trim.figures(values, VDD)


def test_trip_beyond_the_window_is_flagged():
    # a sar result far above the die's trip leaves every decision of the window low
    result = trim.figures(synthetic(no_input=5.0, code=25), VDD)
    assert result["trip_in_window"] == 0
    assert trim.figures(synthetic(), VDD)["trip_in_window"] == 1


def test_calibration_length():
    # the sequencer's note gives 98 to 99 cycles from the request to READY with 3 and 15 samples
    assert trim.calibration_cycles(3, 15) == 99
    assert trim.calibration_cycles(5, 15) == 109
    assert trim.calibration_cycles(3, 63) == 195


def test_sequencer_parameter(tmp_path):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "sar_sequencer.sv").write_text("parameter int SAR_SAMPLES = 3,\nparameter int FINAL_SAMPLES = 63\n")
    assert trim.sequencer_parameter("FINAL_SAMPLES", tmp_path) == 63
    assert trim.sequencer_parameter("SAR_SAMPLES", tmp_path) == 3
    (tmp_path / "rtl" / "sar_sequencer.sv").write_text("parameter int SAR_SAMPLES = 3\n")
    with pytest.raises(trim.BenchError):
        trim.sequencer_parameter("FINAL_SAMPLES", tmp_path)
