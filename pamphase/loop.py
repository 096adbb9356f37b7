"""Incremental phase-domain loop, calibration and decoder"""

import math

import numpy as np

from . import etf

# References 32 deg apart, placed so that the ETF's codes at 0 C and 125 C lie
# equally far from the ends of the span (about 29 and 99 of 128)
REF0_RISE = 117.5
REF1_RISE = 149.5
DEFAULT_LENGTH = 128
MAX_LENGTH = 2047

CAL_LENGTH = 128
CAL_CODE = 14
CAL_TAIL = (7, 4, 2, 1)


def conversion_length(length=DEFAULT_LENGTH):
    """Periods counted in one conversion, as the controller reads its length input"""
    if isinstance(length, bool):
        raise ValueError(f"length must be an integer, got {length!r}")
    try:
        value = int(length)
    except (TypeError, ValueError):
        raise ValueError(f"length must be an integer, got {length!r}") from None
    if value != length and not (isinstance(length, str) and str(value) == length.strip()):
        raise ValueError(f"length must be an integer, got {length!r}")
    if not 0 <= value <= MAX_LENGTH:
        raise ValueError(f"length {value} is outside 0 to {MAX_LENGTH}")
    value -= value % 2
    return DEFAULT_LENGTH if value == 0 else value


def calibration_weights():
    weights = [CAL_CODE] * CAL_LENGTH
    weights[-len(CAL_TAIL):] = CAL_TAIL
    return weights


CAL_TOTAL = sum(calibration_weights())
CAL_IDEAL = CAL_TOTAL / 2


# Demodulation by a +-1 square that is high for 180 deg from its rise

def demodulate(wave, rise, delay=0.0):
    """Mean of the delayed waveform times the square reference, per unit amplitude"""
    shifted = wave.angle - wave.harmonics * math.radians(delay)
    terms = 2.0 * wave.ratio * np.cos(wave.harmonics * math.radians(rise) + shifted)
    return float(np.sum(terms / (np.pi * wave.harmonics)))


def _high_overlap(start, stop, rise):
    total = 0.0
    for turn in range(-2, 3):
        low = rise + 360.0 * turn
        total += max(0.0, min(stop, low + 180.0) - max(start, low))
    return total


def demodulate_segments(segments, rise, delay=0.0):
    """Same for a piecewise-constant signal given as (start, stop, level) in degrees"""
    total = 0.0
    for start, stop, level in segments:
        start, stop = start + delay, stop + delay
        high = _high_overlap(start, stop, rise)
        total += level * (2.0 * high - (stop - start))
    return total / 360.0


def dac_segments(amplitude=1.0):
    return [(REF0_RISE, REF1_RISE, amplitude),
            (REF0_RISE + 180.0, REF1_RISE + 180.0, -amplitude)]


def etf_steps(temperature, millivolts=1.0, delay=0.0):
    """Integrator steps (x0, x1) per period in mV of input for the ETF"""
    wave = etf.waveform(temperature)
    millivolts = etf.check_amplitude(millivolts)
    return (millivolts * demodulate(wave, REF0_RISE, delay),
            millivolts * demodulate(wave, REF1_RISE, delay))


def dac_steps(millivolts=1.0, delay=0.0):
    segments = dac_segments(millivolts)
    return (demodulate_segments(segments, REF0_RISE, delay),
            demodulate_segments(segments, REF1_RISE, delay))


def ratio(steps):
    step0, step1 = steps
    if not step0 > 0 > step1:
        raise ValueError(f"signal outside the reference span (x0 = {step0:.4g}, x1 = {step1:.4g})")
    return step0 / (step0 - step1)


def ideal_code(temperature, millivolts=1.0, length=DEFAULT_LENGTH):
    return conversion_length(length) * ratio(etf_steps(temperature, millivolts))


# Loop

def convert(steps, length=DEFAULT_LENGTH, offset=0.0, swap=True, weights=None):
    """Run one conversion of the ideal loop and return (count, weighted count, residue)

    steps are (x0, x1) per unit weight, offset is the integrator change per period
    that arises after the choppers. With swap the OTA outputs change places on the
    capacitors at the hold, so only the offset changes sign. Without it the signal
    changes sign against the held state and the bit is inverted instead.
    """
    step0, step1 = steps
    length = conversion_length(length)
    half = length // 2
    if weights is None:
        weights = [1] * length
    if len(weights) != length:
        raise ValueError("one weight per counted period is needed")

    state = 0.0
    select = 0
    count = 0
    weighted = 0
    for period in range(length):
        second = period >= half

        # Hold: the state stays and the comparator decides again
        if period == half and not swap:
            select = int(not state > 0)

        # Integrate one period
        step = (step1 if select else step0) * weights[period]
        if not second:
            state += step + offset
            decision = state > 0
        elif swap:
            state += step - offset
            decision = state > 0
        else:
            state += -step + offset
            decision = not state > 0

        # Count and load the next bit
        count += select
        weighted += weights[period] * select
        select = int(decision)
    return count, weighted, state


def calibrate(millivolts=1.4, offset=0.0, delay=0.0, gain=None):
    """Weighted calibration count and the stored correction in codes of 128 periods"""
    steps = dac_steps(1.0, delay)
    unit = millivolts / CAL_CODE
    weights = calibration_weights()
    _, weighted, _ = convert((steps[0] * unit, steps[1] * unit), CAL_LENGTH, offset,
                             True, weights)
    if gain is None:
        gain = delay_gain()
    correction = gain * (CAL_LENGTH * weighted / CAL_TOTAL - CAL_LENGTH / 2)
    return weighted, correction


def calibrated_result(count, correction, length=DEFAULT_LENGTH):
    return count - correction * conversion_length(length) / CAL_LENGTH


# Loop with the channel's timing

# The comparator samples about 5 ns after the later reference falls (329.5 deg), and
# the controller changes sel about 20 ns after that, both while the references are low
SAMPLE_ANGLE = 331.3
CHANGE_ANGLE = 338.5


def _square_pieces(start, stop, rise):
    """Split [start, stop] degrees at the edges of a square rising at rise, with its sign"""
    edges = []
    first = rise + 180.0 * math.floor((start - rise) / 180.0)
    edge = first + 180.0
    while edge < stop:
        edges.append(edge)
        edge += 180.0
    bounds = [start] + edges + [stop]
    pieces = []
    for low, high in zip(bounds[:-1], bounds[1:]):
        middle = 0.5 * (low + high)
        sign = 1.0 if ((middle - rise) % 360.0) < 180.0 else -1.0
        pieces.append((low, high, sign))
    return pieces


def segment_step(wave, start, stop, rise, delay=0.0):
    """Integral of the delayed waveform times the square over [start, stop] degrees, per period

    A whole period from any start gives demodulate(wave, rise, delay).
    """
    total = 0.0
    for low, high, sign in _square_pieces(start, stop, rise):
        low_rad, high_rad = math.radians(low), math.radians(high)
        shifted = wave.angle - wave.harmonics * math.radians(delay)
        harmonic = np.sum(wave.ratio / wave.harmonics
                          * (np.cos(wave.harmonics * low_rad + shifted)
                             - np.cos(wave.harmonics * high_rad + shifted)))
        total += sign * (wave.dc * (high_rad - low_rad) + float(harmonic))
    return total / (2.0 * np.pi)


def timed_steps(wave, delay=0.0, sample=SAMPLE_ANGLE, change=CHANGE_ANGLE):
    """Integrator steps of one period, split at the comparator's sample

    A period runs from one sel change to the next. Returns ((before0, after0),
    (before1, after1)): the part of the step before the sample and the part after it,
    for sel = 0 and sel = 1.
    """
    sample = change + (sample - change) % 360.0
    if sample == change:
        sample += 360.0
    return tuple((segment_step(wave, change, sample, rise, delay),
                  segment_step(wave, sample, change + 360.0, rise, delay))
                 for rise in (REF0_RISE, REF1_RISE))


def convert_timed(parts, length=DEFAULT_LENGTH):
    """Count of one conversion whose comparator samples inside the period

    parts are from timed_steps. The integrator is released at a sel change, the
    hold period between the halves neither integrates nor moves the state, and the
    bit keeps its meaning because the outputs swap.
    """
    length = conversion_length(length)
    state = 0.0
    select = 0
    count = 0
    for period in range(length):
        if period == length // 2:
            select = int(state > 0)
        before, after = parts[select]
        state += before
        decision = state > 0
        state += after
        count += select
        select = int(decision)
    return count


def code_bins(temperature=etf.MID_SPAN, low=None, high=None, length=DEFAULT_LENGTH,
              sample=SAMPLE_ANGLE, change=CHANGE_ANGLE, points=400):
    """Widths of the code bins in LSB of the ideal loop, and whether the code is monotonic

    The ETF at the given temperature is delayed over the range that moves its ratio mu
    from low to high (default: the ratios of 0 C and 125 C). A bin's width is the
    distance in mu between the transitions into and out of a code, found by
    bisection on the delay, times (N - 1). Returns (codes, widths, monotonic).
    """
    length = conversion_length(length)
    wave = etf.waveform(temperature)
    if low is None:
        low = ratio(etf_steps(0.0))
    if high is None:
        high = ratio(etf_steps(125.0))

    if not 0.0 < low < high < 1.0:
        raise ValueError(f"the ratios must satisfy 0 < low < high < 1, got {low!r} and {high!r}")

    def mu(delay):
        return ratio(etf_steps(temperature, 1.0, delay))

    def count(delay):
        return convert_timed(timed_steps(wave, delay, sample, change), length)

    def mu_beyond(delay):
        # As mu, but past the ends of the span it is taken as beyond them
        step0, step1 = etf_steps(temperature, 1.0, delay)
        if step1 >= 0:
            return math.inf
        if step0 <= 0:
            return -math.inf
        return step0 / (step0 - step1)

    def delay_at(target):
        # mu grows with the delay, from below 0 to above 1 over this range
        lo, hi = -30.0, 30.0
        if not mu_beyond(lo) < target < mu_beyond(hi):
            raise ValueError(f"ratio {target:.4f} is not reached by a delay of -30 to 30 deg")
        for _ in range(60):
            middle = 0.5 * (lo + hi)
            if mu_beyond(middle) < target:
                lo = middle
            else:
                hi = middle
        return 0.5 * (lo + hi)

    start, stop = delay_at(low), delay_at(high)
    delays = np.linspace(start, stop, points)
    counts = [count(d) for d in delays]
    monotonic = all(b >= a for a, b in zip(counts[:-1], counts[1:]))

    transitions = {}
    for d0, d1, c0, c1 in zip(delays[:-1], delays[1:], counts[:-1], counts[1:]):
        if c1 != c0 + 1:
            continue
        lo, hi = d0, d1
        for _ in range(50):
            middle = 0.5 * (lo + hi)
            if count(middle) <= c0:
                lo = middle
            else:
                hi = middle
        transitions[c1] = mu(0.5 * (lo + hi))
    codes = [c for c in sorted(transitions) if c + 1 in transitions]
    widths = [(transitions[c + 1] - transitions[c]) * (length - 1) for c in codes]
    return codes, widths, monotonic


# Delay sensitivity

def delay_gain(temperature=etf.MID_SPAN, step=1e-3):
    """Ratio of the ETF's and the DAC's count slopes against a signal-path delay"""
    def etf_ratio(delay):
        return ratio(etf_steps(temperature, 1.0, delay))

    def dac_ratio(delay):
        return ratio(dac_steps(1.0, delay))

    etf_slope = (etf_ratio(step) - etf_ratio(-step)) / (2 * step)
    dac_slope = (dac_ratio(step) - dac_ratio(-step)) / (2 * step)
    return etf_slope / dac_slope


# Decoder

def mean_count(temperature, length=DEFAULT_LENGTH):
    """Mean count of the loop: it holds ceil((N - 1) mu), so N mu + 1/2 - mu on average"""
    length = conversion_length(length)
    return (length - 1) * ratio(etf_steps(temperature)) + 0.5


class MasterCurve:
    """Ratio of the ETF against temperature, over the part of the model's range in the span"""

    def __init__(self):
        low, high = etf.TEMPERATURE_RANGE
        self.low = self._edge(low, high, 0) if etf_steps(low)[0] <= 0 else low
        self.high = self._edge(low, high, 1) if etf_steps(high)[1] >= 0 else high
        self.ratio_low = self.ratio(self.low)
        self.ratio_high = self.ratio(self.high)

    @staticmethod
    def _edge(low, high, index):
        # Find where one step changes sign, and stay just inside the span
        for _ in range(60):
            middle = 0.5 * (low + high)
            if etf_steps(middle)[index] > 0:
                high = middle
            else:
                low = middle
        return high if index == 0 else low

    @staticmethod
    def ratio(temperature):
        step0, step1 = etf_steps(temperature)
        return step0 / (step0 - step1)

    def temperature(self, target):
        if not self.ratio_low <= target <= self.ratio_high:
            raise ValueError(
                f"ratio {target:.4f} lies outside the master curve "
                f"({self.ratio_low:.4f} to {self.ratio_high:.4f}, "
                f"{self.low:.1f} to {self.high:.1f} C)")
        low, high = self.low, self.high
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.ratio(middle) < target:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


_CURVE = None


def master_curve():
    global _CURVE
    if _CURVE is None:
        _CURVE = MasterCurve()
    return _CURVE


def check_code(code, length):
    value = etf.check_number(code, "code")
    if not 0 <= value <= length:
        raise ValueError(f"code {value:g} is outside 0 to {length}")
    return value


def decode_temperature(code, length=DEFAULT_LENGTH):
    length = conversion_length(length)
    code = check_code(code, length)
    return master_curve().temperature((code - 0.5) / (length - 1))


def decode(code, length=DEFAULT_LENGTH):
    """Phase in degrees of a code, with the loop's mean quantization error removed"""
    return etf.phase(decode_temperature(code, length))
