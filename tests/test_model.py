import importlib.util
import json
import math
import os
import random
from dataclasses import replace

import pytest

from gemrail import model, trim
from gemrail.measure import LSB_MV, MeasureError, read_columns

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(os.path.dirname(__file__), "cases", "model")


def with_bit(p, bit, factor):
    bits = list(p.bit_ua)
    bits[bit] *= factor
    return replace(p, bit_ua=tuple(bits))


def linearity(p):
    return model.linearity_lsb(model.transitions_mv(p))


# KNOWN ANSWERS
def test_ideal_dac_has_no_dnl_or_inl():
    dnl, inl = linearity(model.ideal())
    assert max(map(abs, dnl)) < 1e-9
    assert max(map(abs, inl)) < 1e-9


def test_bit8_one_percent_high_at_the_major_carry():
    # Bit 8 carries 258.56 LSB, so transitions are k up to 255 and k + 2.56 from 256. The mean
    # step is (513.56 - 1) / 510 = 1.005020 LSB and code 255 is 3.56 LSB wide:
    # DNL = 3.56 / 1.005020 - 1 = 2.54222.
    dnl, inl = linearity(with_bit(model.ideal(), 8, 1.01))
    assert dnl[254] == pytest.approx(3.56 / (512.56 / 510) - 1, abs=1e-6)
    assert dnl[254] == pytest.approx(2.54222, abs=1e-4)
    assert model.largest(dnl) == dnl[254]
    # Code 255 starts 254 LSB above code 1, which is 254 / 1.005020 mean steps
    assert inl[254] == pytest.approx(254 * 510 / 512.56 - 254, abs=1e-6)


def test_bit8_one_percent_low_loses_codes():
    # Bit 8 at 253.44 LSB lies under code 255 and 254, so the search never returns them
    dnl, _ = linearity(with_bit(model.ideal(), 8, 0.99))
    assert dnl[253] == pytest.approx(-1.0)
    assert dnl[254] == pytest.approx(-1.0)
    assert model.largest(dnl) == pytest.approx(-1.0)


def test_sar_search_of_a_known_input():
    p = model.ideal()
    trials = []

    def decide(trial):
        trials.append(trial)
        return model.decision(model.front_end_output_mv(7.03, trial, 16, p), p)

    # 7.03 mV is 179.97 LSB
    assert model.sar_code(decide) == 179
    assert trials == [256, 128, 192, 160, 176, 184, 180, 178, 179]


@pytest.mark.parametrize("offset_mv, input_mv, code", [(0.5, 10.0, 268), (-1.0, 5.0, 102), (0.0, 10.01, 256)])
def test_offset_moves_the_code(offset_mv, input_mv, code):
    # A positive offset reads high: floor((10.0 + 0.5) / LSB) = 268, floor(4.0 / LSB) = 102
    converter = model.Converter(model.ideal().with_offset(offset_mv))
    assert converter(16, input_mv) == code


def test_trim_above_16_reads_lower():
    p = model.ideal()
    assert model.trim_shift_mv(24, p) == pytest.approx(8 * 0.32)
    assert model.trim_shift_mv(0, p) == pytest.approx(-16 * 0.32)
    assert model.Converter(p)(24, 10.0) == math.floor((10.0 - 2.56) / LSB_MV)


def test_tap_current_adds_to_the_strap_drop():
    p = replace(model.ideal(), tap_low_ua=20.0)
    assert model.input_drop_mv(20.0, p) == pytest.approx(10.01)


def test_noise_is_seeded_and_centred():
    p = model.ideal(noise_mv=0.1)
    first = [model.conversion(10.02, 16, p, random.Random(7)) for _ in range(3)]
    again = [model.conversion(10.02, 16, p, random.Random(7)) for _ in range(3)]
    assert first == again
    codes = [model.conversion(256.5 * LSB_MV, 16, p, random.Random(seed)) for seed in range(400)]
    assert sum(codes) / len(codes) == pytest.approx(256.0, abs=0.5)
    assert min(codes) < 256 < max(codes)


@pytest.mark.parametrize("offset_mv", [-4.0, 4.0])
def test_host_trims_the_model(offset_mv):
    converter = model.Converter(model.ideal().with_offset(offset_mv))
    result = trim.Host(converter, trim.START_CODE, 8, 8).trim_and_read(10.0)
    assert abs(result["error_lsb"]) <= 1.0
    assert (result["c"] - 16) * offset_mv > 0


def test_host_counts_of_one_keep_integer_codes():
    converter = model.Converter(model.ideal().with_offset(1.0))
    host = trim.Host(converter, trim.START_CODE)
    code = host.measure(8, 5.0)
    assert isinstance(code, int)
    assert [use for *_, use in host.log] == ["kept"]


def test_host_repeats_average_each_point():
    converter = model.Converter(model.ideal(noise_mv=0.05), random.Random(3))
    host = trim.Host(converter, trim.START_CODE, repeats=8)
    host.measure(12, 5.0)
    assert [use for *_, use in host.log] == ["discarded"] + ["kept"] * 8
    with pytest.raises(ValueError):
        trim.Host(converter, trim.START_CODE, repeats=0)


# DAC ELEMENTS FROM MEASURED CURRENTS
@pytest.mark.parametrize("loss", [2e-3, -2e-3])
def test_dac_elements_recover_bits_and_loss(loss):
    p = replace(model.ideal(), zero_ua=0.002, sink_loss_per_ua=loss)
    codes = [0, model.TOP_CODE] + [1 << k for k in range(model.BITS)]
    currents = {code: model.dac_current_ua(code, p) for code in codes}
    zero, bits, found = model.dac_elements(currents)
    assert found == pytest.approx(loss, rel=1e-6)
    assert zero == pytest.approx(0.002, rel=1e-6)
    assert bits == pytest.approx(p.bit_ua, rel=1e-6)


def test_dac_elements_need_every_bit():
    currents = {0: 0.0, 511: 20.0, **{1 << k: LSB_MV * (1 << k) for k in range(8)}}
    with pytest.raises(model.ModelError):
        model.dac_elements(currents)
    currents[256] = float("nan")
    with pytest.raises(model.ModelError):
        model.dac_elements(currents)


# WORST VALUES, BOTH ORDERS
@pytest.mark.parametrize("values, worst", [([0.3, -0.6], -0.6), ([-0.6, 0.3], -0.6),
                                           ([0.6, -0.3], 0.6), ([-0.3, 0.6], 0.6)])
def test_largest_keeps_sign(values, worst):
    assert model.largest(values) == worst


@pytest.mark.parametrize("bit1_lsb, bit8_lsb, where, worst", [(0.6, 0.2, 2, -0.6), (0.2, 0.8, 254, 0.6)])
def test_worst_dnl_early_or_late(bit1_lsb, bit8_lsb, where, worst):
    # Bit 1 too large by x LSB widens code 1 by x and narrows code 3 by x. Bit 8 too large by y
    # widens code 255 by y less the excess of the bits below it.
    p = with_bit(with_bit(model.ideal(), 1, 1 + bit1_lsb / 2), 8, 1 + bit8_lsb / 256)
    dnl, _ = linearity(p)
    assert dnl.index(model.largest(dnl)) == where
    assert model.largest(dnl) == pytest.approx(worst, abs=0.01)


# BALANCE POINT
def test_balance_point_of_a_line():
    drops = [x / 10 for x in range(-20, 21)]
    outputs = [12.0 * (x - 0.37) for x in drops]
    point, slope = model.balance_point(drops, outputs)
    assert point == pytest.approx(0.37)
    assert slope == pytest.approx(12.0)


@pytest.mark.parametrize("outputs", [[1, 2, 3, 4], [-1, 1, -1, 1], [3, 1, -1, -3]])
def test_balance_point_needs_one_rising_crossing(outputs):
    with pytest.raises(model.ModelError):
        model.balance_point([0.0, 0.1, 0.2, 0.3], outputs)


def test_balance_point_of_a_recorded_sweep():
    drops, (comparator, frontend, sink, tap) = read_columns(os.path.join(CASES, "balance_256_16.dat"), 4)
    point, slope = model.balance_point([x * 1e3 for x in drops], [x * 1e3 for x in comparator])
    assert -2.0 < point < 2.0
    assert slope > 50


def test_garbled_sweep_fails():
    with pytest.raises(MeasureError):
        read_columns(os.path.join(CASES, "balance_garbled.dat"), 4)
    with pytest.raises(MeasureError):
        read_columns(os.path.join(CASES, "no_such_sweep.dat"), 4)


@pytest.mark.parametrize("change", [{"gain": -10.0}, {"rs_kohm": 0.0}, {"noise_mv": float("nan")},
                                    {"bit_ua": (1.0,) * 8}, {"trim_mv": (0.32,) * 6}])
def test_garbled_parameters_fail(change):
    with pytest.raises(model.ModelError):
        replace(model.ideal(), **change)


def test_too_few_transitions_fail():
    with pytest.raises(model.ModelError):
        model.linearity_lsb([0.0, 1.0])


# INTERPOLATION
@pytest.mark.parametrize("x, y", [(0.0, 1.0), (0.25, 1.5), (1.5, 2.5), (2.0, 2.0)])
def test_interpolate_known_points(x, y):
    assert model.interpolate([0.0, 1.0, 2.0], [1.0, 3.0, 2.0], x) == pytest.approx(y)


@pytest.mark.parametrize("xs, ys, x", [([0.0, 1.0], [1.0, 2.0], 1.5), ([1.0, 0.0], [1.0, 2.0], 0.5),
                                       ([0.0], [1.0], 0.0), ([0.0, 1.0], [1.0], 0.5)])
def test_interpolate_refuses_bad_input(xs, ys, x):
    with pytest.raises(model.ModelError):
        model.interpolate(xs, ys, x)


# DATASHEET FILES
def test_transitions_file_of_the_ideal_converter(tmp_path):
    path = tmp_path / "transitions.csv"
    model.write_transitions(path, model.transitions_mv(model.ideal()))
    lines = path.read_text().splitlines()
    assert lines[0] == "code,transition_mv"
    assert len(lines) == 512
    # Code k starts at k LSB: code 1 at 0.039063 mV, code 256 at 10 mV, code 511 at 19.960938 mV
    assert lines[1] == "1,0.039062"
    assert lines[256] == "256,10.000000"
    assert lines[511] == "511,19.960938"


def test_transitions_file_needs_every_code(tmp_path):
    with pytest.raises(model.ModelError):
        model.write_transitions(tmp_path / "transitions.csv", [0.0] * 510)


def test_parameters_file_reads_back(tmp_path):
    path = tmp_path / "parameters.json"
    p = replace(model.ideal(noise_mv=0.02), offset_mv=-0.7, rs_kohm=1.089)
    model.write_parameters(path, p)
    record = json.loads(path.read_text())
    assert record["offset_mv"] == -0.7
    assert record["rs_kohm"] == 1.089
    assert record["bit_ua"][8] == pytest.approx(256 * LSB_MV)
    assert model.Parameters(**{key: tuple(value) if isinstance(value, list) else value
                               for key, value in record.items()}) == p


def test_converter_reads_as_the_search_does():
    p = with_bit(replace(model.ideal(noise_mv=0.0), offset_mv=0.3, zero_ua=0.01, sink_loss_per_ua=1e-3), 7, 1.004)
    converter = model.Converter(p)
    for input_mv in (0.0, 2.5, 7.03, 10.0, 17.5, 19.9):
        drop_mv = model.input_drop_mv(input_mv / 0.5, p)
        assert converter(16, input_mv) == model.conversion(drop_mv, 16, p)
        assert converter(9, input_mv) == model.conversion(drop_mv, 9, p)


# BLOCK RUN STATES
def bench():
    spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bridge_from_c20_to_c0():
    # T2 turns off with the drop, then the drop walks to the balance of c = 0 before T4 turns off
    bridges = bench().approach((256, 20, 1.28), 256, 0, -5.12)
    assert [(code, c) for code, c, _ in bridges] == [(256, 16), (256, 16), (256, 16)]
    assert [extra for *_, extra in bridges] == pytest.approx([0.0, -2.56, -5.12])


def test_bridge_turns_pins_off_before_on():
    bridges = bench().approach((256, 17, 0.32), 256, 18, 0.64)
    assert bridges == [(256, 16, pytest.approx(0.0))]
    assert bench().approach((256, 16, 0.0), 256, 17, 0.32) == []


def test_block_run_states():
    module = bench()
    states = module.STATES
    for code, index in module.DAC_STATES.items():
        assert states[index] == (code, 16, 0.0)
    for (code, c), indices in module.SWEEPS.items():
        extras = [states[i][2] for i in indices]
        assert [states[i][:2] for i in indices] == [(code, c)] * module.BALANCE_POINTS
        assert extras == pytest.approx(module.balance_offsets(c))
    for (_, before, _), (_, after, _) in zip(states, states[1:]):
        assert not (before & ~after and after & ~before), f"trim {before} to {after} in one step"
        assert not (after & 8 and not before & 8), "T3 turns on within the sweep"


# TRIMMED SHARE
def test_trimmed_share_counts_a_stopped_trim_as_a_miss():
    # 9 mV lies beyond the trim range, so that trim stops; 0 mV trims and reads within 2 LSB.
    p = model.ideal()
    assert bench().trimmed_share(p, [0.0], 2, 1, 1) == 100.0
    assert bench().trimmed_share(p, [0.0, 9.0], 2, 1, 1) == 50.0
    assert bench().trimmed_share(p, [9.0, 0.0], 2, 1, 1) == 50.0


# AGREEMENT INPUTS
def test_agreement_inputs_see_a_gain_error():
    """A model with twice the Rs, refitted at code 256, agrees at 10 mV only."""
    p = model.ideal()
    doubled = replace(p, rs_kohm=2 * p.rs_kohm)
    shift_mv = model.dac_level_mv(256, model.TRIM_ZERO, doubled) - model.dac_level_mv(256, model.TRIM_ZERO, p)
    refitted = replace(doubled, offset_mv=doubled.offset_mv + shift_mv)
    codes = {input_mv: (model.Converter(p)(model.TRIM_ZERO, input_mv), model.Converter(refitted)(model.TRIM_ZERO, input_mv))
             for input_mv in (10.00, 5.00, 15.00)}
    assert abs(codes[10.00][0] - codes[10.00][1]) <= 1
    assert abs(codes[5.00][0] - codes[5.00][1]) > 2
    assert abs(codes[15.00][0] - codes[15.00][1]) > 2
