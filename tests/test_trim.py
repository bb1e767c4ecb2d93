import math

import pytest

from gemrail import trim
from gemrail.measure import LSB_MV


class Ideal:
    """A converter with a known offset whose trim acts as the architecture states."""

    def __init__(self, offset_mv, sign=1, late=False):
        self.offset_mv = offset_mv
        self.sign = sign
        self.late = late
        self.registered = trim.START_CODE
        self.count = 0

    def __call__(self, pins, input_mv):
        self.count += 1
        used = self.registered if self.late else pins
        if self.late:
            self.registered = pins
        reading = input_mv + self.offset_mv - self.sign * (used - 16) * trim.STEP_MV
        return min(511, max(0, math.floor(reading / LSB_MV)))


OFFSETS_MV = [-5.0, -4.0, 0.0, 4.0, 4.8]


# KNOWN ANSWERS
@pytest.mark.parametrize("offset_mv", OFFSETS_MV)
@pytest.mark.parametrize("late", [False, True])
def test_trim_reaches_10mv_within_one_lsb(offset_mv, late):
    result = trim.Host(Ideal(offset_mv, late=late), trim.START_CODE).trim_and_read(10.0)
    assert abs(result["error_lsb"]) <= 1.0
    residual_mv = offset_mv - (result["c"] - 16) * trim.STEP_MV
    assert abs(residual_mv) <= trim.STEP_MV / 2 + LSB_MV


@pytest.mark.parametrize("offset_mv", OFFSETS_MV)
def test_static_trim_leaves_5mv_near_128(offset_mv):
    converter = Ideal(offset_mv)
    host = trim.Host(converter, trim.START_CODE)
    c = host.static_trim()
    assert abs(converter(c, trim.TRIM_INPUT_MV) - trim.TRIM_TARGET) <= trim.ACCEPT_LSB + 8


def test_first_step_from_c8():
    # 5.00 mV read as 6.60 mV at c = 8 is 1.60 mV high, five steps.
    assert trim.corrected_step(8, math.floor(6.60 / LSB_MV)) == 13
    assert trim.corrected_step(8, math.floor(3.40 / LSB_MV)) == 3


def test_step_is_clamped():
    assert trim.corrected_step(8, 511) == 31
    assert trim.corrected_step(8, 0) == 0


def test_two_point_report():
    assert trim.report(256, 64, 448) == 256
    assert trim.report(263, 71, 455) == 256
    assert trim.report(266, 68, 460) == pytest.approx(64 + 198 * 384 / 392)


def test_equal_two_point_codes_fail():
    with pytest.raises(ValueError):
        trim.report(100, 200, 200)


def test_trim_of_the_wrong_sign_fails_at_zero_offset():
    # The wrong sign walks c to the end of its range, where the procedure stops.
    with pytest.raises(trim.TrimError):
        trim.Host(Ideal(0.0, sign=-1), trim.START_CODE).trim_and_read(10.0)


# REPEAT COUNTS
class Scripted:
    """A converter that returns the given codes in turn, whatever its input."""

    def __init__(self, codes):
        self.codes = list(codes)
        self.calls = []

    def __call__(self, pins, input_mv):
        self.calls.append((pins, input_mv))
        return self.codes.pop(0)


@pytest.mark.parametrize("codes, mean", [([129, 130, 131, 131], 130.25), ([131, 131, 130, 129], 130.25),
                                         ([100, 200], 150.0), ([200, 100], 150.0)])
def test_a_point_is_the_mean_of_its_conversions(codes, mean):
    converter = Scripted(codes)
    host = trim.Host(converter, 8, repeats=len(codes))
    assert host.measure(8, 5.0) == mean
    assert [code for _, _, code, _ in host.log] == codes


def test_the_reading_takes_its_own_count():
    converter = Scripted([64] * 4 + [448] * 4 + [255, 258])
    host = trim.Host(converter, 16, repeats=4, reading_repeats=2)
    low, high = host.two_point(16)
    code = host.measure(16, 10.0, host.reading_repeats)
    assert (low, high, code) == (64, 448, 256.5)
    assert [mv for _, mv in converter.calls] == [2.5] * 4 + [17.5] * 4 + [10.0] * 2


def test_the_reading_count_follows_the_point_count():
    assert trim.Host(Scripted([]), 8, repeats=8).reading_repeats == 8
    assert trim.Host(Scripted([]), 8).reading_repeats == 1


@pytest.mark.parametrize("count", [0, -1, 2.5, True, float("nan")])
def test_a_bad_count_fails_before_any_conversion(count):
    converter = Scripted([128] * 4)
    with pytest.raises((TypeError, ValueError)):
        trim.Host(converter, 8, repeats=count)
    host = trim.Host(converter, 8)
    with pytest.raises((TypeError, ValueError)):
        host.measure(12, 5.0, count)
    assert converter.calls == [] and host.pins == 8


# RANGE OF THE TRIM
@pytest.mark.parametrize("offset_mv", [-6.0, 6.0])
def test_an_offset_beyond_the_trim_range_fails(offset_mv):
    with pytest.raises(trim.TrimError):
        trim.Host(Ideal(offset_mv), trim.START_CODE).trim_and_read(10.0)


@pytest.mark.parametrize("low, high", [(0, 384), (64, 511), (64, 300), (448, 64)])
def test_clipped_or_wrong_two_point_codes_fail(low, high):
    host = trim.Host(Scripted([low, high]), 16)
    with pytest.raises(trim.TrimError):
        host.two_point(16)


def test_a_pin_change_discards_one_conversion():
    converter = Ideal(1.0, late=True)
    host = trim.Host(converter, trim.START_CODE)
    host.measure(8, 5.0)
    host.measure(12, 5.0)
    host.measure(12, 2.5)
    assert [use for *_, use in host.log] == ["kept", "discarded", "kept", "kept"]
    assert converter.count == 4


def test_trim_and_read_takes_every_count():
    converter = Scripted([128, 128, 128, 128, 64, 64, 448, 448, 255, 256, 258])
    result = trim.Host(converter, trim.START_CODE, repeats=2, reading_repeats=3).trim_and_read(10.0)
    assert result["c"] == trim.START_CODE
    assert result["code"] == pytest.approx(769 / 3)
    assert [mv for _, mv in converter.calls] == [5.0] * 4 + [2.5] * 2 + [17.5] * 2 + [10.0] * 3
