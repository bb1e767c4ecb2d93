import pytest

from gemrail import frame


def level_at(points, time):
    """Value of PWL POINTS at TIME."""
    values = [float(x) for x in points.split()]
    pairs = list(zip(values[0::2], values[1::2]))
    for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return pairs[-1][1]


# HELD LEVELS
def test_input_holds_through_each_conversion():
    points = frame.held_pwl([1.0, 2.0, 3.0])
    for k, level in enumerate([1.0, 2.0, 3.0]):
        start = frame.START_S + k * frame.CONVERSION_S + frame.READ_DELAY_S + 2e-9
        assert level_at(points, start) == pytest.approx(level)
        assert level_at(points, frame.end_of(k)) == pytest.approx(level)


def test_trim_pins_lead_by_one_conversion():
    """Pins are taken at the edge that ends the conversion before the one they serve."""
    lines = frame.pin_steps([16, 16, 31], 1.2).splitlines()
    points = {line.split()[0]: line.split("pwl(")[1].rstrip(")") for line in lines}
    for k, c in enumerate([16, 16, 31]):
        taken = frame.START_S if k == 0 else frame.end_of(k - 1)
        for bit in range(5):
            assert level_at(points[f"vtin{bit}"], taken) == pytest.approx(1.2 * ((c >> bit) & 1))
