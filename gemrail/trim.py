import math
import operator

from .measure import LSB_MV

STEP_MV = 0.32
START_CODE = 8
TRIM_INPUT_MV = 5.00
TRIM_TARGET = 128
ACCEPT_LSB = 5
LOW_MV, HIGH_MV = 2.5, 17.5
LOW_CODE, HIGH_CODE = 64, 448
SPAN_TOLERANCE = 0.10
FULL_CODE = 511


class TrimError(ValueError):
    """A trim that cannot give a true reading: an offset beyond the trim range or a clipped point."""


def nearest(x):
    return math.floor(x + 0.5)


def clamp(c):
    return min(31, max(0, c))


def wanted_step(c, code):
    """Trim code that brings the 5.00 mV reading back to its ideal, before clamping."""
    return c + nearest((code * LSB_MV - TRIM_INPUT_MV) / STEP_MV)


def corrected_step(c, code):
    """The same trim code within 0 to 31."""
    return clamp(wanted_step(c, code))


def count_of(value):
    """A repeat count: a whole number of at least 1."""
    if isinstance(value, bool):
        raise TypeError(f"repeat count {value!r}")
    count = operator.index(value)
    if count < 1:
        raise ValueError(f"repeat count {count}")
    return count


def report(code, low, high):
    """Two-point corrected reading, in LSB."""
    if high == low:
        raise ValueError("two-point codes are equal")
    return LOW_CODE + (code - low) * (HIGH_CODE - LOW_CODE) / (high - low)


class Host:
    """The host side of the converter: trim pins, conversions and the two-point correction.

    CONVERT(pins, input_mv) runs one conversion with the trim pins at PINS and returns its code.
    The converter takes the pins at the end of a conversion, so the first result after a
    change of the pins still used the old code and is discarded. Each trim point is the mean of
    REPEATS conversions and the reading the mean of READING_REPEATS, which defaults to REPEATS.
    """

    def __init__(self, convert, pins, repeats=1, reading_repeats=None):
        self.convert = convert
        self.pins = pins
        self.repeats = count_of(repeats)
        self.reading_repeats = self.repeats if reading_repeats is None else count_of(reading_repeats)
        self.log = []

    def measure(self, c, input_mv, count=None):
        count = self.repeats if count is None else count_of(count)
        if c != self.pins:
            self.pins = c
            self.log.append((c, input_mv, self.convert(c, input_mv), "discarded"))
        codes = []
        for _ in range(count):
            codes.append(self.convert(c, input_mv))
            self.log.append((c, input_mv, codes[-1], "kept"))
        return codes[0] if count == 1 else sum(codes) / count

    def static_trim(self):
        c = START_CODE
        code = self.measure(c, TRIM_INPUT_MV)
        c = self.step(c, code)
        code = self.measure(c, TRIM_INPUT_MV)
        if abs(code - TRIM_TARGET) > ACCEPT_LSB:
            c = self.step(c, code)
        return c

    def step(self, c, code):
        # Half a step past either end still trims to within a step; more is an offset the trim
        # cannot remove, and a clamped code would read wrong without a sign.
        wanted = wanted_step(c, code)
        if not -1 <= wanted <= 32:
            raise TrimError(f"trim code {wanted} wanted from code {code} at c = {c}")
        return clamp(wanted)

    def two_point(self, c):
        low, high = self.measure(c, LOW_MV), self.measure(c, HIGH_MV)
        span = HIGH_CODE - LOW_CODE
        if not (0 < low and high < FULL_CODE):
            raise TrimError(f"two-point codes {low} and {high} clip")
        if abs((high - low) - span) > SPAN_TOLERANCE * span:
            raise TrimError(f"two-point codes {low} and {high} span {high - low}, expected {span}")
        return low, high

    def trim_and_read(self, input_mv):
        """Full trim, then the corrected reading at INPUT_MV and its error in LSB."""
        c = self.static_trim()
        low, high = self.two_point(c)
        code = self.measure(c, input_mv, self.reading_repeats)
        reading = report(code, low, high)
        return {"c": c, "low": low, "high": high, "code": code,
                "reading": reading, "error_lsb": reading - input_mv / LSB_MV}
