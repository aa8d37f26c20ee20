import math
from dataclasses import dataclass

import numpy as np

from measure.gain import IDEAL

# physical ranges of the fitted parameters, as in model/rectifier.va
RANGES = {
    "gain_p": (0.5, 2.0),
    "gain_n": (0.5, 2.0),
    "dead_p": (0.0, 0.01),
    "dead_n": (0.0, 0.01),
    "offset_p": (-0.05, 0.05),
    "offset_n": (-0.05, 0.05),
    "tau_pole": (0.0, 1e-6),
    "tau_front": (1e-9, 10e-6),
    "tau_output": (1e-9, 10e-6),
    "idd_on": (1e-9, 1e-3),
    "idd_off": (0.0, 1e-3),
    "idd_signal": (0.0, 0.01),
    "r_string": (1e3, 1e5),
}


class FitError(ValueError):
    pass


def trim_scale(code):
    """R5 and R6 over R at trim code k: 0.92 + 0.01 k."""
    if code not in range(16):
        raise FitError(f"trim code {code} is not one of 0 to 15")
    return 0.92 + 0.01 * code


def lag_magnitude(frequency, tau):
    return 1 / math.sqrt(1 + (2 * math.pi * frequency * tau) ** 2)


def rectified_mean(amplitude, dead):
    """Mean of max(|a sin|, d) - d over a period, for a sine of amplitude a."""
    if amplitude <= dead:
        return 0.0
    angle = math.asin(dead / amplitude)
    return IDEAL * (math.sqrt(amplitude ** 2 - dead ** 2) - dead * (math.pi / 2 - angle))


def dead_zone(amplitude, mean):
    """Dead zone d for which a sine of this amplitude rectifies to this mean."""
    if not 0 < mean <= IDEAL * amplitude * (1 + 1e-12):
        raise FitError(
            f"a mean of {mean * 1e3:.4f} mV at {amplitude * 1e3:.3f} mVpeak needs a dead zone"
            f" outside 0 to {amplitude * 1e3:.3f} mV")
    low, high = 0.0, amplitude
    for _ in range(100):
        middle = (low + high) / 2
        if rectified_mean(amplitude, middle) > mean:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def pole(ratio, low, high):
    """Time constant of the single pole that turns the gain at low into ratio times it at high."""
    omega_low = 2 * math.pi * low
    omega_high = 2 * math.pi * high
    if not high > low > 0:
        raise FitError(f"frequencies {low:g} and {high:g} Hz are not in rising order")
    if not omega_low / omega_high < ratio <= 1:
        raise FitError(
            f"a gain ratio of {ratio:.5f} from {low:g} to {high:g} Hz fits no single pole")
    return math.sqrt((1 - ratio ** 2) / (ratio ** 2 * omega_high ** 2 - omega_low ** 2))


def lags_settle(taus, peak, frequency, limit=1e-3):
    """Last instant after an enable edge at a rising zero crossing at which the product of
    first-order lags leaves peak |sin| short of itself by more than limit."""
    period = 1 / frequency
    end = sum(taus) * math.log(max(peak / limit, 1.0)) + period
    t = np.linspace(0, end, max(2000, int(end / period * 4000)))
    awake = np.prod([1 - np.exp(-t / tau) for tau in taus], axis=0)
    short = (1 - awake) * peak * np.abs(np.sin(2 * math.pi * frequency * t))
    over = np.flatnonzero(short > limit)
    return float(t[over[-1]]) if len(over) else 0.0


def lag_settle(tau, peak, frequency, limit=1e-3):
    return lags_settle([tau], peak, frequency, limit)


def settle_tau(settle, peak, frequency, limit=1e-3):
    """Time constant of the first-order lag that settles as lag_settle at this instant."""
    if not settle > 0:
        raise FitError(f"a settling time of {settle * 1e6:.4f} us fits no lag")
    if peak <= limit:
        raise FitError(f"a peak of {peak * 1e3:.3f} mV never differs by {limit * 1e3:g} mV")
    low, high = 1e-6 * settle, settle
    while lag_settle(high, peak, frequency, limit) < settle:
        high *= 2
    for _ in range(60):
        middle = math.sqrt(low * high)
        if lag_settle(middle, peak, frequency, limit) < settle:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def wake_lags(settles, peak, frequency, limit=1e-3):
    """Lag of each block that wakes, from the instant at which it settles alone. The blocks wake
    together and their errors add, so the model multiplies the lags."""
    return [settle_tau(settle, peak, frequency, limit) for settle in settles]


@dataclass
class Front:
    """Currents of the input pair and steering into x3 and x4, cycle means in A."""
    frequency: float
    high_frequency: float
    gain3: float        # d mean(i3) / d amplitude at frequency, times pi (A/V)
    gain4: float
    high_gain3: float   # the same at high_frequency
    high_gain4: float
    idle3: float        # mean currents with no carrier
    idle4: float
    small_amplitude: float
    small3: float       # mean currents at small_amplitude
    small4: float


@dataclass
class Output:
    """Output pair, static: outp - sg and sg - outn against the currents into x3 and out of x4."""
    zero_p: float
    zero_n: float
    r3_p: float
    r4_p: float
    r3_n: float
    r4_n: float


def check_ranges(parameters):
    for name, (low, high) in RANGES.items():
        value = parameters[name]
        if not (math.isfinite(value) and low <= value <= high):
            raise FitError(f"fitted {name} = {value:g} lies outside its range {low:g} to {high:g}")
    return parameters


def fit(front, output, code, wake, supply):
    """The model's parameters from the blocks' figures.

    wake is (front_settle, output_settle, amplitude, frequency): the instants after an enable
    edge at a rising zero crossing of a carrier of that amplitude at which the front currents
    and the output pair settle to within 1 mV at the output. supply is (idd_on, idd_off,
    idd_slope), the last the rise of the supply current's cycle mean with the carrier's peak.
    """
    scale = trim_scale(code)

    # pole, from the outputs' gain at the two frequencies
    low = (output.r3_p + output.r3_n) * front.gain3 + (output.r4_p + output.r4_n) * front.gain4
    high = (output.r3_p + output.r3_n) * front.high_gain3 + (output.r4_p + output.r4_n) * front.high_gain4
    if low <= 0:
        raise FitError("the blocks give no gain at the low frequency")
    tau_pole = pole(high / low, front.frequency, front.high_frequency)
    magnitude = lag_magnitude(front.frequency, tau_pole)

    # gain, offset and dead zone of each output
    parameters = {"tau_pole": tau_pole}
    for side, r3, r4, zero in (("p", output.r3_p, output.r4_p, output.zero_p),
                               ("n", output.r3_n, output.r4_n, output.zero_n)):
        gain = (r3 * front.gain3 + r4 * front.gain4) / 2 / (scale * magnitude)
        offset = zero + r3 * front.idle3 + r4 * front.idle4
        signal = r3 * (front.small3 - front.idle3) + r4 * (front.small4 - front.idle4)
        if gain <= 0:
            raise FitError(f"the blocks give out{side} a gain of {gain:g}")
        dead = dead_zone(front.small_amplitude * magnitude, signal / (gain * scale))
        parameters.update({f"gain_{side}": gain, f"offset_{side}": offset, f"dead_{side}": dead})
    parameters["r_string"] = (output.r3_p + output.r4_p + output.r3_n + output.r4_n) / 4 / scale

    # wake-up of each part, over the outputs' peak
    front_settle, output_settle, amplitude, frequency = wake
    peak = amplitude * magnitude * scale * (parameters["gain_p"] + parameters["gain_n"]) / 2
    parameters["tau_front"], parameters["tau_output"] = wake_lags([front_settle, output_settle], peak, frequency)

    idd_on, idd_off, idd_slope = supply
    parameters.update({"idd_on": idd_on, "idd_off": idd_off,
                       "idd_signal": idd_slope / (IDEAL * magnitude)})
    return check_ranges(parameters)
