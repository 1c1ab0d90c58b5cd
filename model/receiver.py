"""Error and noise model of the receiver, one function an equation.

Currents are referred to the detector's drain, in amperes, and times are in seconds. The noise figures are an
estimate from .noise at the carrier-free operating point, because ngspice has no periodic noise analysis and its
devices are silent in transient.
"""

import math

from scipy.optimize import brentq
from scipy.special import erfc, erfcinv

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ANTENNA_OHM = 25.0
BIT_S = 4e-6
# The model bench compares the model's baseband step with the transistors' at this input power and at no higher
# one, so the model states no error rate above it; the upper end of the input range is a transistor-level bench's.
HIGHEST_CHECKED_DBM = -50.0


class ModelError(Exception):
    pass


class OutOfRange(ModelError):
    """The error rate does not cross the target within the powers searched."""


def q_function(x):
    """Tail probability of the unit normal distribution above x."""
    return 0.5 * erfc(x / math.sqrt(2))


def q_inverse(probability):
    return math.sqrt(2) * erfcinv(2 * probability)


def checked_power(prf_dbm):
    """The input power, if the model may state an error rate there: at most the highest one checked against the
    transistors."""
    if not math.isfinite(prf_dbm) or prf_dbm > HIGHEST_CHECKED_DBM:
        raise ModelError(f"the model was checked against the transistors up to {HIGHEST_CHECKED_DBM:g} dBm, "
                         f"not at {prf_dbm:g} dBm")
    return prf_dbm


def power_mw(prf_dbm):
    return 10 ** (prf_dbm / 10)


def emf_peak(prf_dbm, resistance=ANTENNA_OHM):
    """Peak EMF of a source that delivers prf_dbm into a matched load."""
    return math.sqrt(8 * resistance * 1e-3 * power_mw(prf_dbm))


def rf_gain(gate_peak, prf_dbm):
    """Voltage gain of the input network, gate peak over antenna EMF peak."""
    return gate_peak / emf_peak(prf_dbm)


def square_law(drain_current, gate_peak, slope_factor, temperature_k):
    """Detector conversion in weak inversion, I_d V^2 / (4 (n U_T)^2)."""
    thermal_voltage = BOLTZMANN * temperature_k / CHARGE
    return drain_current * gate_peak ** 2 / (4 * (slope_factor * thermal_voltage) ** 2)


def power_law(points):
    """(scale, exponent) of signal = scale * P^exponent through two (prf_dbm, signal) points, P in mW."""
    if len(points) != 2:
        raise ModelError(f"the conversion fit takes two powers, not {len(points)}")
    (low_dbm, low), (high_dbm, high) = sorted(points)
    if low <= 0 or high <= 0 or high_dbm == low_dbm:
        raise ModelError(f"conversion {low:.3g} A at {low_dbm} dBm and {high:.3g} A at {high_dbm} dBm can't be fitted")
    exponent = math.log(high / low) / math.log(power_mw(high_dbm) / power_mw(low_dbm))
    return low / power_mw(low_dbm) ** exponent, exponent


def signal_at(fit, prf_dbm):
    scale, exponent = fit
    return scale * power_mw(prf_dbm) ** exponent


def settled_signal(direct, vb_move, board_current, gm, rb_conductance):
    """Detector current less replica current under a continuous carrier, once Rb's rectified current has settled.

    Early in the carrier Rb's rectified current is drawn from VB, which moves by vb_move and takes the replica
    with it, and flows on through the board's blocking capacitor (board_current, into G). G settles against
    VB once no current flows through that capacitor, a further -board_current / rb_conductance, and VB comes
    back. The detector's gm turns both moves into current.
    """
    return direct - gm * vb_move - gm * board_current / rb_conductance


def normalized_step(quiet, levels, settled):
    """A measured step response as shares of its settled change, from its level before the step."""
    change = settled - quiet
    if not math.isfinite(change) or change == 0 or not all(math.isfinite(level) for level in levels):
        raise ModelError(f"a step from {quiet:.4g} to {settled:.4g} can't be normalized")
    return [(level - quiet) / change for level in levels]


def step_share(times, shares, time):
    """Share of a measured step reached at a time after it, by linear interpolation between the samples."""
    if len(times) != len(shares) or len(times) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ModelError("a measured step needs at least two samples at rising times")
    if time <= 0:
        return 0.0
    if time > times[-1]:
        raise ModelError(f"the step was sampled up to {times[-1] * 1e6:.3g} us, not at {time * 1e6:.3g} us")
    if time <= times[0]:
        return shares[0] * time / times[0]
    index = next(index for index, sample in enumerate(times) if sample >= time)
    earlier, later = times[index - 1], times[index]
    return shares[index - 1] + (shares[index] - shares[index - 1]) * (time - earlier) / (later - earlier)


def initial_conversion(settled, early, reached):
    """Conversion before Rb's shift of the gate starts, from the signal early in a carrier and the settled one.

    The early signal already holds the share of the shift that G has reached by then.
    """
    if not 0 <= reached < 1:
        raise ModelError(f"a shift that has reached {reached:.3g} of its settled value leaves no conversion")
    return (early - settled * reached) / (1 - reached)


def first_order(time, constant):
    """Step response of one pole."""
    return 1 - math.exp(-time / constant) if time > 0 else 0.0


def equivalent_pole(time, reached):
    """Time constant of the one pole whose step response has reached the given share at the given time.

    The TIA has a second pole well above its first, which delays the start of its step. A short mark is judged
    with the pole that matches the transistors' own step at the mark's end.
    """
    if not 0 < reached < 1:
        raise ModelError(f"a step that has reached {reached:.3g} of its final value has no equivalent pole")
    return -time / math.log(1 - reached)


def chain_signal(time, conversion, settled, tia_time, shift_reached):
    """Detector signal seen through the TIA a time after a carrier starts.

    The detector's own conversion steps at once and passes the TIA pole. Rb's shift of the gate adds the rest of
    the settled signal as the measured response of the chain to Rb's rectified current, which has reached
    shift_reached of its settled value by then.
    """
    return conversion * first_order(time, tia_time) + (settled - conversion) * shift_reached


def chain_memory(time, conversion, settled, tia_time, shift_reached):
    """Signal left a time after the end of a carrier long enough to settle, the shift of G that outlasts a bit."""
    return settled - chain_signal(time, conversion, settled, tia_time, shift_reached)


def majority_sigma(sigma, samples):
    """Equivalent noise of a majority of independent samples, for small offsets against sigma.

    A majority of n samples errs at an offset d about as often as one sample with sigma sqrt(pi / 2n).
    """
    if samples < 1 or samples % 2 == 0:
        raise ModelError(f"a majority needs an odd number of samples, not {samples}")
    return sigma * math.sqrt(math.pi / (2 * samples)) if samples > 1 else sigma


def decision_spread(noise, low_frequency, samples):
    """Spread of the calibration's decision at one code.

    The part below the calibration's own bandwidth (low_frequency) holds still through the samples, so only the
    rest is averaged by the majority.
    """
    if low_frequency > noise:
        raise ModelError(f"the low-frequency noise {low_frequency:.3g} A exceeds the total {noise:.3g} A")
    white = math.sqrt(noise ** 2 - low_frequency ** 2)
    return math.hypot(low_frequency, majority_sigma(white, samples))


def highest_threshold(lsb, above_trip, calibration_offset, spread, sigmas=3.0):
    """Highest trimmed threshold above the no-input level.

    Quantisation puts the trip up to one LSB below the next code, the codes from the trip code to the threshold
    code (above_trip) and the calibration offset add to it, and the decision's spread widens it by the given
    number of sigmas.
    """
    return (1 + above_trip + calibration_offset) * lsb + sigmas * spread


def lowest_threshold(lsb, above_trip, calibration_offset, spread, sigmas=3.0):
    """Lowest trimmed threshold above the no-input level.

    Quantisation puts the trip up to one LSB below the next code, so the lowest threshold stands above_trip codes
    and the calibration offset above the no-input level, less the given number of sigmas of the decision's spread
    (see below_floor_fraction).
    """
    inputs = (lsb, above_trip, calibration_offset, spread, sigmas)
    if not all(math.isfinite(value) for value in inputs) or lsb <= 0 or spread < 0 or sigmas < 0:
        raise ModelError(f"no lowest threshold from LSB, codes above the trip, offset, spread and sigmas {inputs}")
    return (above_trip + calibration_offset) * lsb - sigmas * spread


def average_threshold(lsb, above_trip, calibration_offset):
    return (0.5 + above_trip + calibration_offset) * lsb


def threshold_sigma(lsb, spread):
    """Spread of the trimmed threshold over dies, quantisation and decision together."""
    return math.sqrt(lsb ** 2 / 12 + spread ** 2)


def below_floor_fraction(lsb, calibration_offset, spread, above_trip, floor_lsb=1.0, steps=400):
    """Share of calibrations that leave the threshold less than floor_lsb above the no-input level.

    The code r below the calibration's trip lies a distance u under it, uniform within a code, and the threshold
    then stands above_trip + offset + 1 - u above the floor, above_trip being the codes from the trip code r + 1 to
    the threshold code. A decision error beyond u takes r one code lower.
    """
    total = 0.0
    for index in range(steps):
        distance = (index + 0.5) / steps
        above = above_trip + calibration_offset + 1 - distance
        if above < floor_lsb:
            total += 1.0
        elif above - 1 < floor_lsb and spread > 0:
            total += q_function(distance * lsb / spread)
    return total / steps


def bit_error_rate(signal, threshold, noise, memory=0.0, space_threshold=None):
    """Raw OOK error rate with equal marks and spaces.

    A mark errs when its signal at the decision falls below threshold; a space errs when noise lifts it, with the
    memory left by earlier marks, over space_threshold, which is threshold unless given.
    """
    if space_threshold is None:
        space_threshold = threshold
    inputs = (signal, threshold, noise, memory, space_threshold)
    if not all(math.isfinite(value) for value in inputs):
        raise ModelError(f"the error rate of signal, thresholds, noise and memory {inputs} is undefined")
    if noise <= 0:
        raise ModelError(f"noise {noise:.3g} A is not positive")
    return 0.5 * q_function((space_threshold - memory) / noise) + 0.5 * q_function((signal - threshold) / noise)


def sensitivity(signal_of_power, threshold, noise, memory_of_power=lambda prf_dbm: 0.0, target=1e-3,
                lowest=-90.0, highest=HIGHEST_CHECKED_DBM, step=0.5, space_threshold=None):
    """Lowest input power at which the error rate falls to the target, marks judged at threshold and spaces at
    space_threshold (threshold unless given).

    The power is raised in steps from the lowest until the rate is met, then the crossing is refined. The search
    ends at the highest power checked against the transistors, above which the model states no rate.
    """
    checked_power(highest)
    if not lowest < highest or not step > 0:
        raise ModelError(f"no search from {lowest} dBm to {highest} dBm in steps of {step} dB")

    def excess(prf_dbm):
        rate = bit_error_rate(signal_of_power(prf_dbm), threshold, noise, memory_of_power(prf_dbm), space_threshold)
        return math.log(max(rate, 1e-300)) - math.log(target)

    if excess(lowest) < 0:
        raise OutOfRange(f"the error rate is below {target:g} already at {lowest:g} dBm")
    below = lowest
    while below < highest:
        above = min(below + step, highest)
        if excess(above) < 0:
            return brentq(excess, below, above, xtol=1e-4)
        below = above
    raise OutOfRange(f"the error rate stays above {target:g} up to {highest:g} dBm")


def step_error_db(model_step, transistor_step):
    """Model against transistors, in dB."""
    if model_step <= 0 or transistor_step <= 0:
        raise ModelError(f"steps of {model_step:.3g} V and {transistor_step:.3g} V can't be compared")
    return 20 * math.log10(model_step / transistor_step)
