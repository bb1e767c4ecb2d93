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
    result = trim.Host(Ideal(0.0, sign=-1), trim.START_CODE).trim_and_read(10.0)
    assert result["c"] != 16
    assert abs(result["error_lsb"]) > 2


def test_a_pin_change_discards_one_conversion():
    converter = Ideal(1.0, late=True)
    host = trim.Host(converter, trim.START_CODE)
    host.measure(8, 5.0)
    host.measure(12, 5.0)
    host.measure(12, 2.5)
    assert [use for *_, use in host.log] == ["kept", "discarded", "kept", "kept"]
    assert converter.count == 4
