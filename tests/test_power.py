import importlib.util
import os

import pytest

from gemrail.measure import MeasureError

SPEC = importlib.util.spec_from_file_location(
    "power", os.path.join(os.path.dirname(__file__), "..", "benches", "power.py"))
power = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(power)

VDD = 1.2


def logic_run(code, done_ns=(10313.0,), step_ns=5.0, end_ns=10372.5, stuck=None):
    """Samples of DONE and the nine code bits, bit 0 first, with CODE set 2 ns after the last DONE."""
    time, done, bits = [], [], [[] for _ in range(9)]
    t = 0.0
    while t <= end_ns:
        time.append(t * 1e-9)
        done.append(VDD if any(edge <= t < edge + 125 for edge in done_ns) else 0.0)
        for bit in range(9):
            level = VDD if t >= done_ns[-1] + 2 and (code >> bit) & 1 else 0.0
            bits[bit].append(stuck if bit == 4 and stuck is not None and t > done_ns[-1] else level)
        t += step_ns
    return time, done, bits


# KNOWN ANSWERS
def test_code_is_read_after_done():
    time, done, bits = logic_run(254)
    (edge, code), = power.logic_codes(time, done, bits, VDD)
    assert code == 254
    assert edge == pytest.approx(10313e-9, abs=5e-9)


def test_bit_order_is_bit_0_first():
    time, done, bits = logic_run(0b000000011)
    assert power.logic_codes(time, done, bits, VDD)[0][1] == 3
    assert power.logic_codes(time, done, bits[::-1], VDD)[0][1] == 0b110000000


def test_every_done_edge_gives_a_result():
    time, done, bits = logic_run(17, done_ns=(300.0, 10313.0))
    assert [code for _, code in power.logic_codes(time, done, bits, VDD)] == [0, 17]


def test_stop_time_is_read_from_the_log():
    line = 'doAnalyses: TRAN:  Timestep too small; time = 6.31298e-06, timestep = 1.25e-20: trouble with node "clk"'
    assert power.stop_time("Circuit: x\n" + line + "\n") == pytest.approx(6.31298e-06)
    assert power.stop_time("No. of Data Rows : 10069\npower_uw = 8.04\n") is None


# GARBLED AND MISSING INPUT
def test_bit_between_levels_fails():
    time, done, bits = logic_run(254, stuck=0.6)
    with pytest.raises(MeasureError):
        power.logic_codes(time, done, bits, VDD)


def test_no_bits_fails():
    time, done, _ = logic_run(254)
    with pytest.raises(MeasureError):
        power.logic_codes(time, done, [], VDD)


def test_no_done_edge_gives_no_result():
    time, done, bits = logic_run(254)
    assert power.logic_codes(time, [0.0] * len(time), bits, VDD) == []


# SHARED STIMULI
SUPPLY = """vsup vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 62.5n 1n 1n 61.5n 125n)
vrst rst_n 0 pwl(0 0 200n 0 201n {vdd})
"""


def flat(points):
    return [value for point in points for value in point]


def test_spice_numbers():
    assert power.spice_number("62.5n", VDD) == pytest.approx(62.5e-9)
    assert power.spice_number("1.5Meg", VDD) == pytest.approx(1.5e6)
    assert power.spice_number("2e-3", VDD) == pytest.approx(2e-3)
    assert power.spice_number("{vdd}", VDD) == VDD
    with pytest.raises(MeasureError):
        power.spice_number("1n5", VDD)


def test_clock_and_reset_of_the_supply_deck():
    clock, reset = power.shared_stimuli(SUPPLY, VDD, 300e-9)
    expected = [(0.0, 0.0), (62.5e-9, 0.0), (63.5e-9, VDD), (125e-9, VDD), (126e-9, 0.0),
                (187.5e-9, 0.0), (188.5e-9, VDD), (250e-9, VDD), (251e-9, 0.0)]
    assert flat(clock) == pytest.approx(flat(expected))
    assert flat(reset) == pytest.approx(flat([(0.0, 0.0), (200e-9, 0.0), (201e-9, VDD)]))


def test_supply_deck_without_a_clock_fails():
    with pytest.raises(MeasureError):
        power.shared_stimuli(SUPPLY.replace("pulse", "sin"), VDD, 300e-9)
    with pytest.raises(MeasureError):
        power.shared_stimuli(SUPPLY.replace("61.5n 125n", "125n 125n"), VDD, 300e-9)


def test_ramps_are_split_in_both_directions():
    rising = power.split_ramps([(0.0, 0.0), (1.0, 0.0), (2.0, 1.0)], 4)
    assert flat(rising) == pytest.approx(flat([(0.0, 0.0), (1.0, 0.0), (1.25, 0.25), (1.5, 0.5), (1.75, 0.75), (2.0, 1.0)]))
    falling = power.split_ramps([(0.0, 1.0), (2.0, 0.0), (3.0, 0.0)], 2)
    assert flat(falling) == pytest.approx(flat([(0.0, 1.0), (1.0, 0.5), (2.0, 0.0), (3.0, 0.0)]))


def test_ramps_out_of_order_fail():
    with pytest.raises(MeasureError):
        power.split_ramps([(0.0, 0.0), (2.0, 1.0), (1.0, 0.0)], 4)


def test_pwl_text_keeps_every_point():
    points = [(i * 1e-9, i % 2 * VDD) for i in range(20)]
    text = power.pwl(points)
    assert text.startswith("pwl(") and text.endswith(")")
    values = " ".join(line.removeprefix("+ ") for line in text[4:-1].split("\n")).split()
    assert [float(value) for value in values[0::2]] == pytest.approx([t for t, _ in points])
