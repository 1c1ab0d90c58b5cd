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


class ModelError(Exception):
    pass


def q_function(x):
    """Tail probability of the unit normal distribution above x."""
    return 0.5 * erfc(x / math.sqrt(2))


def q_inverse(probability):
    return math.sqrt(2) * erfcinv(2 * probability)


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


def initial_conversion(settled, early, early_time, rb_time):
    """Conversion before Rb's shift of the gate starts, from the signal early in a carrier and the settled one.

    The shift settles as 1 - exp(-t / rb_time), so the early signal already holds a little of it.
    """
    return settled - (settled - early) * math.exp(early_time / rb_time)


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


def two_poles(time, first, second):
    """Step response of two real poles in cascade."""
    if time <= 0:
        return 0.0
    if math.isclose(first, second, rel_tol=1e-6):
        return 1 - (1 + time / first) * math.exp(-time / first)
    return 1 - (first * math.exp(-time / first) - second * math.exp(-time / second)) / (first - second)


def chain_signal(time, conversion, settled, tia_time, rb_time):
    """Detector signal seen through the TIA a time after a carrier starts.

    The detector's own conversion steps at once and passes the TIA pole; Rb's shift of the gate adds the rest
    of the settled signal through its own pole and then the TIA's.
    """
    return conversion * first_order(time, tia_time) + (settled - conversion) * two_poles(time, rb_time, tia_time)


def chain_memory(time, conversion, settled, tia_time, rb_time):
    """Signal left a time after the end of a carrier long enough to settle, the shift of G that outlasts a bit."""
    return settled - chain_signal(time, conversion, settled, tia_time, rb_time)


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


def highest_threshold(lsb, margin, calibration_offset, spread, sigmas=3.0):
    """Highest trimmed threshold above the no-input level.

    Quantisation puts the trip up to one LSB below the next code, MARGIN and the calibration offset add to it,
    and the decision's spread widens it by the given number of sigmas.
    """
    return (1 + margin + calibration_offset) * lsb + sigmas * spread


def average_threshold(lsb, margin, calibration_offset):
    return (0.5 + margin + calibration_offset) * lsb


def threshold_sigma(lsb, spread):
    """Spread of the trimmed threshold over dies, quantisation and decision together."""
    return math.sqrt(lsb ** 2 / 12 + spread ** 2)


def below_floor_fraction(lsb, calibration_offset, spread, margin=1, floor_lsb=1.0, steps=400):
    """Share of calibrations that leave the threshold less than floor_lsb above the no-input level.

    The code r below the calibration's trip lies a distance u under it, uniform within a code, and the threshold
    then stands margin + offset + 1 - u above the floor. A decision error beyond u takes r one code lower.
    """
    total = 0.0
    for index in range(steps):
        distance = (index + 0.5) / steps
        above = margin + calibration_offset + 1 - distance
        if above < floor_lsb:
            total += 1.0
        elif above - 1 < floor_lsb and spread > 0:
            total += q_function(distance * lsb / spread)
    return total / steps


def bit_error_rate(signal, threshold, noise, memory=0.0):
    """Raw OOK error rate with equal marks and spaces.

    A space errs when noise lifts it, with the memory left by earlier marks, over the threshold; a mark errs when
    its signal at the decision falls below the threshold.
    """
    if noise <= 0:
        raise ModelError(f"noise {noise:.3g} A is not positive")
    return 0.5 * q_function((threshold - memory) / noise) + 0.5 * q_function((signal - threshold) / noise)


def sensitivity(signal_of_power, threshold, noise, memory_of_power=lambda prf_dbm: 0.0, target=1e-3,
                lowest=-90.0, highest=-20.0, step=0.5):
    """Lowest input power at which the error rate falls to the target.

    The power is raised in steps from the lowest until the rate is met, then the crossing is refined. A strong
    carrier leaves more memory in the spaces, so the rate can rise again far above the sensitivity.
    """
    def excess(prf_dbm):
        rate = bit_error_rate(signal_of_power(prf_dbm), threshold, noise, memory_of_power(prf_dbm))
        return math.log(max(rate, 1e-300)) - math.log(target)

    if excess(lowest) < 0:
        raise ModelError(f"the error rate is below {target:g} already at {lowest} dBm")
    below = lowest
    while below + step <= highest:
        if excess(below + step) < 0:
            return brentq(excess, below, below + step, xtol=1e-4)
        below += step
    raise ModelError(f"the error rate stays above {target:g} up to {highest} dBm")


def step_error_db(model_step, transistor_step):
    """Model against transistors, in dB."""
    if model_step <= 0 or transistor_step <= 0:
        raise ModelError(f"steps of {model_step:.3g} V and {transistor_step:.3g} V can't be compared")
    return 20 * math.log10(model_step / transistor_step)
