import cmath
import importlib.util
import math
import shutil
from pathlib import Path

import pytest

from gemrail import measure, post
from gemrail.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "decks"

SPEC = importlib.util.spec_from_file_location("generate", CASES / "generate.py")
generate = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(generate)


def case(tmp_path, bench):
    folder = tmp_path / bench
    shutil.copytree(CASES / bench, folder)
    return folder


def figures(function, folder):
    return dict(function(str(folder)))


def remove(path):
    path.unlink()


def garble(path):
    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    fields = lines[middle].split()
    fields[1] = fields[1][:2] + "x" + fields[1][2:]
    lines[middle] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def drop_column(path):
    lines = [" ".join(line.split()[:-1]) for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")


def shorten(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 10]) + "\n")


DAMAGES = [remove, garble, drop_column, shorten]


def damaged(tmp_path, base, name, damage):
    folder = tmp_path / "damaged"
    shutil.copytree(base, folder)
    damage(folder / name)
    return str(folder)


# SHARED HELPERS
def test_crossings_by_direction_and_last():
    scale, signal = [0.0, 1.0, 2.0, 3.0], [0.0, 2.0, 0.0, 2.0]
    assert measure.crossings(scale, signal, 1.0, direction=1) == [0.5, 2.5]
    assert measure.crossings(scale, signal, 1.0, direction=-1) == [1.5]
    assert measure.first_crossing(scale, signal, 1.0, direction=-1) == 1.5
    assert measure.last_crossing(scale, signal, 1.0) == 2.5
    with pytest.raises(MeasureError, match="no crossing"):
        measure.first_crossing(scale, signal, 3.0)


def test_value_at_interpolates_and_refuses_outside():
    assert measure.value_at([0.0, 2.0, 4.0], [1.0, 5.0, -3.0], 3.0) == 1.0
    with pytest.raises(MeasureError, match="outside"):
        measure.value_at([0.0, 2.0], [1.0, 5.0], 2.5)


def test_unwrapped_phase_runs_past_180_degrees():
    values = [cmath.rect(2.0, math.radians(-100 * step)) for step in range(5)]
    assert measure.unwrapped_phase_deg(values) == pytest.approx([0, -100, -200, -300, -400])


# LOAD
def test_load_balance_and_gain_from_the_sweep(tmp_path):
    result = figures(post.gm_ratio, case(tmp_path, "load"))
    assert result["balance_mv"] == pytest.approx(8.25)
    assert result["balance_drop"] == pytest.approx(8.25e-3)
    assert result["below"] == pytest.approx(-6e-3)
    assert result["above"] == pytest.approx(6e-3)
    assert result["drop_gain"] == pytest.approx(12)


def test_load_operating_point_and_tap_current_sign(tmp_path):
    result = figures(post.gm_ratio, case(tmp_path, "load"))
    assert (result["sh_v"], result["sl_v"], result["vb_v"]) == (1.17, 1.18, 0.81)
    assert (result["outp_v"], result["outn_v"]) == (0.47, 0.48)
    assert result["taps_ua"] == pytest.approx(32)


def test_load_conductances_are_real_parts_of_the_admittance(tmp_path):
    # 40 + 30j uS common and 10 + 20j uS antiphase at each output
    result = figures(post.gm_ratio, case(tmp_path, "load"))
    assert result["gcm_us"] == pytest.approx(40)
    assert result["gdm_us"] == pytest.approx(10)
    assert result["gm_ratio"] == pytest.approx(50 / 30)


def test_load_swapped_injection_gives_a_negative_ratio(tmp_path):
    folder = case(tmp_path, "load")
    (folder / "load_common.dat").write_text("10 20000 -40000 10 20000 -40000\n")
    (folder / "load_differential.dat").write_text("10 16000 -12000 10 -16000 12000\n")
    result = figures(post.gm_ratio, folder)
    assert (result["gcm_us"], result["gdm_us"]) == (pytest.approx(10), pytest.approx(40))
    assert result["gm_ratio"] == pytest.approx(-50 / 30)


def test_load_sweep_without_balance_fails(tmp_path):
    folder = case(tmp_path, "load")
    (folder / "load_sweep.dat").write_text("6e-3 0.43 6e-3 0.46\n7e-3 0.44 7e-3 0.46\n8e-3 0.45 8e-3 0.46\n")
    with pytest.raises(MeasureError, match="no crossing"):
        post.gm_ratio(str(folder))


def test_load_balance_at_the_sweep_end_fails(tmp_path):
    folder = case(tmp_path, "load")
    lines = (folder / "load_sweep.dat").read_text().splitlines()
    (folder / "load_sweep.dat").write_text("\n".join(lines[2:]) + "\n")
    with pytest.raises(MeasureError, match="outside the sweep"):
        post.gm_ratio(str(folder))


@pytest.mark.parametrize("damage", DAMAGES)
@pytest.mark.parametrize("name", ["load_sweep.dat", "load_op.dat", "load_common.dat", "load_differential.dat"])
def test_load_damaged_file_fails(tmp_path, name, damage):
    with pytest.raises(MeasureError):
        post.gm_ratio(damaged(tmp_path, CASES / "load", name, damage))


def test_load_too_few_sweep_points_fail(tmp_path):
    folder = case(tmp_path, "load")
    lines = (folder / "load_sweep.dat").read_text().splitlines()
    (folder / "load_sweep.dat").write_text("\n".join(lines[2:4]) + "\n")
    with pytest.raises(MeasureError, match="points"):
        post.gm_ratio(str(folder))


def test_main_fails_on_stderr_without_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for bench in post.BLOCK_BENCHES:
        assert post.main(["post", bench]) == 1
        output = capsys.readouterr()
        assert output.out == ""
        assert bench in output.err


def test_main_prints_named_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(case(tmp_path, "load")))
    assert post.main(["post", "load"]) == 0
    assert "gm_ratio = 1.6666666667e+00" in capsys.readouterr().out.splitlines()


# TAPS
def write_current(path, *currents_ua):
    lines = [f"{25e-3 + 1e-3 * n:.3e} {current * 1e-6:.6e}" for n, current in enumerate(currents_ua)]
    path.write_text("\n".join(lines) + "\n")


def test_taps_known_currents_and_worst_states(tmp_path):
    result = figures(post.tap_currents_ua, case(tmp_path, "taps"))
    assert result["balanced_ua"] == pytest.approx(30.5)
    assert result["over_c31_ua"] == pytest.approx(31.6)
    assert result["over_c0_ua"] == pytest.approx(32.7)
    assert result["high_ua"] == pytest.approx(32.7)
    assert (result["low_c0_ua"], result["low_c31_ua"]) == (pytest.approx(19.5), pytest.approx(20.4))
    assert result["low_ua"] == pytest.approx(20.4)


@pytest.mark.parametrize("balanced, c31, c0, high", [
    (36.0, 31.0, 32.0, 36.0),
    (30.0, 34.0, 32.0, 34.0),
    (30.0, 32.0, 34.0, 34.0),
])
def test_taps_high_is_the_worst_of_three_states_in_every_order(tmp_path, balanced, c31, c0, high):
    folder = case(tmp_path, "taps")
    write_current(folder / "taps_balanced.dat", balanced)
    write_current(folder / "taps_over_c31.dat", *[c31 - 0.5] * 5, c31)
    write_current(folder / "taps_over_c0.dat", c0, *[c0 - 0.5] * 5)
    assert figures(post.tap_currents_ua, folder)["high_ua"] == pytest.approx(high)


@pytest.mark.parametrize("c0, c31", [(21.0, 19.0), (19.0, 21.0)])
def test_taps_low_is_the_worst_of_both_trim_ends(tmp_path, c0, c31):
    folder = case(tmp_path, "taps")
    write_current(folder / "taps_low_c0.dat", c0)
    write_current(folder / "taps_low_c31.dat", c31)
    assert figures(post.tap_currents_ua, folder)["low_ua"] == pytest.approx(21.0)


def test_taps_short_sweep_fails(tmp_path):
    folder = case(tmp_path, "taps")
    write_current(folder / "taps_over_c0.dat", 32.0, 32.5, 33.0, 33.5, 34.0)
    with pytest.raises(MeasureError, match="points"):
        post.tap_currents_ua(str(folder))


@pytest.mark.parametrize("damage", DAMAGES)
@pytest.mark.parametrize("name", ["taps_balanced.dat", "taps_over_c31.dat", "taps_over_c0.dat",
                                  "taps_low_c0.dat", "taps_low_c31.dat"])
def test_taps_damaged_file_fails(tmp_path, name, damage):
    with pytest.raises(MeasureError):
        post.tap_currents_ua(damaged(tmp_path, CASES / "taps", name, damage))


# SETTLE
def settle_case(tmp_path, **options):
    tmp_path.mkdir(parents=True, exist_ok=True)
    generate.settle_waveform(tmp_path / "settle.dat", **options)
    return tmp_path


def test_settle_first_order_steps_give_their_known_errors(tmp_path):
    result = figures(post.settle_error_lsb, settle_case(tmp_path))
    expected = generate.settle_errors()
    assert result["lsb"] == pytest.approx(4e-3, rel=1e-6)
    assert result["step_ratio"] == pytest.approx(2, rel=1e-6)
    assert result["dac_step_lsb"] == pytest.approx(0.9, rel=1e-6)
    for number, error in enumerate(expected, 1):
        assert result[f"e{number}"] == pytest.approx(error, rel=2e-3)
    assert result["error_lsb"] == pytest.approx(max(expected), rel=2e-3)
    assert result["settled_d"] == pytest.approx(-5e-3, rel=1e-6)


@pytest.mark.parametrize("taus_us, worst", [
    ((0.5, 0.3, 0.1, 0.1), 0),
    ((0.1, 0.5, 0.1, 0.1), 1),
    ((0.1, 0.1, 0.25, 0.1), 2),
    ((0.1, 0.1, 0.1, 0.25), 3),
])
def test_settle_error_is_the_worst_decision_wherever_it_lies(tmp_path, taus_us, worst):
    result = figures(post.settle_error_lsb, settle_case(tmp_path, taus_us=taus_us))
    expected = generate.settle_errors(taus_us)
    assert max(range(4), key=lambda n: expected[n]) == worst
    assert result["error_lsb"] == pytest.approx(expected[worst], rel=2e-3)
    assert result["error_lsb"] == result[f"e{worst + 1}"]


def test_settle_inverted_output_keeps_positive_errors(tmp_path):
    result = figures(post.settle_error_lsb, settle_case(tmp_path, lsb_v=-4e-3))
    assert result["lsb"] == pytest.approx(-4e-3, rel=1e-6)
    assert result["dac_step_lsb"] == pytest.approx(0.9, rel=1e-6)
    assert result["error_lsb"] == pytest.approx(max(generate.settle_errors(lsb_v=-4e-3)), rel=2e-3)


def test_settle_twice_the_gain_reads_twice_the_lsb(tmp_path):
    result = figures(post.settle_error_lsb, settle_case(tmp_path, lsb_v=8e-3))
    assert result["lsb"] == pytest.approx(8e-3, rel=1e-6)
    assert result["error_lsb"] == pytest.approx(max(generate.settle_errors(lsb_v=8e-3)), rel=2e-3)


def test_settle_dac_step_against_the_input_fails(tmp_path):
    with pytest.raises(MeasureError, match="DAC step"):
        post.settle_error_lsb(str(settle_case(tmp_path, dac_step_lsb=-0.9)))


def test_settle_input_steps_out_of_proportion_fail(tmp_path):
    with pytest.raises(MeasureError, match="input steps"):
        post.settle_error_lsb(str(settle_case(tmp_path, step8_lsb=6)))


def test_settle_run_that_ends_early_fails(tmp_path):
    with pytest.raises(MeasureError, match="outside"):
        post.settle_error_lsb(str(settle_case(tmp_path, end_us=40)))


def test_settle_too_few_points_fail(tmp_path):
    with pytest.raises(MeasureError, match="points"):
        post.settle_error_lsb(str(settle_case(tmp_path, step_ns=500.0)))


@pytest.fixture(scope="module")
def settle_base(tmp_path_factory):
    return settle_case(tmp_path_factory.mktemp("settle"))


@pytest.mark.parametrize("damage", DAMAGES)
def test_settle_damaged_file_fails(tmp_path, settle_base, damage):
    with pytest.raises(MeasureError):
        post.settle_error_lsb(damaged(tmp_path, settle_base, "settle.dat", damage))


# REFERENCE
def reference_case(tmp_path, **options):
    tmp_path.mkdir(parents=True, exist_ok=True)
    generate.reference_case(tmp_path, **options)
    return tmp_path


@pytest.mark.parametrize("poles_hz", [(1e3, 1e6), (1e3, 1e7), (100.0, 2e5)])
def test_reference_two_pole_loop_gives_its_margin(tmp_path, poles_hz):
    result = figures(post.phase_margin_deg, reference_case(tmp_path, poles_hz=poles_hz))
    unity_hz, margin = generate.reference_answer(poles_hz=poles_hz)
    assert result["dc_gain_db"] == pytest.approx(60, abs=0.01)
    assert result["unity_hz"] == pytest.approx(unity_hz, rel=2e-3)
    assert result["unity_mhz"] == pytest.approx(unity_hz / 1e6, rel=2e-3)
    assert result["phase_margin_deg"] == pytest.approx(margin, abs=0.1)
    assert result["phase_at_unity"] == pytest.approx(margin - 180, abs=0.1)


def test_reference_third_pole_past_180_degrees_reads_a_negative_margin(tmp_path):
    poles_hz = (1e3, 2e5, 3e5)
    result = figures(post.phase_margin_deg, reference_case(tmp_path, poles_hz=poles_hz))
    unity_hz, margin = generate.reference_answer(poles_hz=poles_hz)
    assert margin < 0
    assert result["phase_margin_deg"] == pytest.approx(margin, abs=0.2)


def test_reference_positive_feedback_fails(tmp_path):
    with pytest.raises(MeasureError, match="not negative"):
        post.phase_margin_deg(str(reference_case(tmp_path, a0=-1000.0)))


def test_reference_closed_and_open_runs_swapped_fail(tmp_path):
    folder = reference_case(tmp_path)
    (folder / "reference_closed.dat").rename(folder / "closed.dat")
    (folder / "reference_open.dat").rename(folder / "reference_closed.dat")
    (folder / "closed.dat").rename(folder / "reference_open.dat")
    with pytest.raises(MeasureError, match="below 20 dB"):
        post.phase_margin_deg(str(folder))


def test_reference_loop_without_unity_crossing_fails(tmp_path):
    with pytest.raises(MeasureError, match="no crossing"):
        post.phase_margin_deg(str(reference_case(tmp_path, a0=1e9, poles_hz=(10.0,))))


def test_reference_too_few_points_fail(tmp_path):
    folder = reference_case(tmp_path, points_per_decade=1)
    lines = (folder / "reference_open.dat").read_text().splitlines()
    (folder / "reference_open.dat").write_text("\n".join(lines[:6]) + "\n")
    (folder / "reference_closed.dat").write_text("\n".join(lines[:6]) + "\n")
    with pytest.raises(MeasureError, match="points"):
        post.phase_margin_deg(str(folder))


@pytest.fixture(scope="module")
def reference_base(tmp_path_factory):
    return reference_case(tmp_path_factory.mktemp("reference"))


@pytest.mark.parametrize("damage", DAMAGES)
@pytest.mark.parametrize("name", ["reference_closed.dat", "reference_open.dat"])
def test_reference_damaged_file_fails(tmp_path, reference_base, name, damage):
    with pytest.raises(MeasureError):
        post.phase_margin_deg(damaged(tmp_path, reference_base, name, damage))


# STARTUP
SLOW_RAMP = {"ramp_us": 100.0, "end_us": 130.0, "step_ns": 250.0}


def startup_case(tmp_path, fast=None, slow=None):
    tmp_path.mkdir(parents=True, exist_ok=True)
    generate.startup_case(tmp_path / "startup_fast.dat", **(fast or {}))
    generate.startup_case(tmp_path / "startup_slow.dat", **{**SLOW_RAMP, **(slow or {})})
    return tmp_path


def test_startup_known_rise_and_ramp_times(tmp_path):
    fast = {"rises": {"string": (0.2, 0.5)}}
    slow = {"following": ("trim_tail",)}
    result = figures(post.settle_us, startup_case(tmp_path, fast, slow))
    assert result["settle_fast_ramp_us"] == pytest.approx(generate.startup_answer(**fast), abs=0.005)
    assert result["settle_fast_ramp_us"] == pytest.approx(0.2 + 0.5 * 4.60517 - 0.91, abs=0.005)
    assert result["settle_slow_ramp_us"] == pytest.approx(9.0, abs=0.01)
    assert result["settle_us"] == result["settle_slow_ramp_us"]


def test_startup_times_are_those_of_the_last_run(tmp_path):
    lines = post.settle_us(str(startup_case(tmp_path)))
    assert [name for name, _ in lines] == ["t90", "t_out", "settle_fast_ramp_us", "t90", "t_out",
                                           "settle_slow_ramp_us", "settle_us"]
    assert lines[0][1] == pytest.approx(0.91e-6, abs=1e-9)
    assert lines[3][1] == pytest.approx(90.01e-6, abs=1e-8)


@pytest.mark.parametrize("fast_tau_us, slow_tau_us", [(3.0, 0.1), (0.1, 3.0)])
def test_startup_figure_is_the_longer_ramp_in_both_orders(tmp_path, fast_tau_us, slow_tau_us):
    fast = {"rises": {"vb_replica": (0.2, fast_tau_us)}}
    slow = {"rises": {"vb_replica": (80.0, slow_tau_us)}}
    result = figures(post.settle_us, startup_case(tmp_path, fast, slow))
    longer = max(generate.startup_answer(**fast), generate.startup_answer(ramp_us=100.0, **slow))
    assert result["settle_us"] == pytest.approx(longer, abs=0.01)


@pytest.mark.parametrize("slowest", ["string", "branch_low", "preamp_tail"])
def test_startup_takes_the_slowest_current_wherever_it_lies(tmp_path, slowest):
    fast = {"rises": {"string": (0.2, 0.6), "branch_low": (0.2, 0.6), "preamp_tail": (0.2, 0.6), slowest: (0.3, 0.8)}}
    result = figures(post.settle_us, startup_case(tmp_path, fast))
    assert result["settle_fast_ramp_us"] == pytest.approx(0.3 + 0.8 * 4.60517 - 0.91, abs=0.005)


def test_startup_overshoot_counts_at_its_last_crossing(tmp_path):
    folder = startup_case(tmp_path)
    # The string current (SENSE over 40 kohm) overshoots by 50% and decays with 1 us from 2 us,
    # within 1% at 2 + ln 50 us
    lines = (folder / "startup_fast.dat").read_text().splitlines()
    for number, line in enumerate(lines[1:], 1):
        fields = line.split()
        t_us = float(fields[0]) * 1e6
        overshoot = 0.5 * math.exp(-(t_us - 2.0)) if t_us > 2.0 else 0.5 * (t_us > 0.5)
        fields[3] = f"{0.4 * (1 + overshoot) if t_us > 0.5 else 0.0:.10e}"
        lines[number] = " ".join(fields)
    (folder / "startup_fast.dat").write_text("\n".join(lines) + "\n")
    result = figures(post.settle_us, folder)
    assert result["settle_fast_ramp_us"] == pytest.approx(2.0 + math.log(50) - 0.91, abs=0.005)


@pytest.mark.parametrize("final", [{"trim_tail": 0.3e-6}, {"branch_low": 0.4e-6}])
def test_startup_block_that_never_started_fails(tmp_path, final):
    with pytest.raises(MeasureError, match="below 0.5 uA"):
        post.settle_us(str(startup_case(tmp_path, slow={"final": final})))


def test_startup_current_still_moving_at_the_end_fails(tmp_path):
    with pytest.raises(MeasureError, match="last 10 us"):
        post.settle_us(str(startup_case(tmp_path, fast={"rises": {"vb_replica": (1.0, 7.0)}})))


def test_startup_supply_that_never_reaches_90_percent_fails(tmp_path):
    folder = startup_case(tmp_path)
    lines = (folder / "startup_fast.dat").read_text().splitlines()
    lines = lines[:1] + [line for line in lines[1:] if float(line.split()[0]) < 0.5e-6]
    (folder / "startup_fast.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        post.settle_us(str(folder))


@pytest.fixture(scope="module")
def startup_base(tmp_path_factory):
    return startup_case(tmp_path_factory.mktemp("startup"))


@pytest.mark.parametrize("damage", DAMAGES)
@pytest.mark.parametrize("name", ["startup_fast.dat", "startup_slow.dat"])
def test_startup_damaged_file_fails(tmp_path, startup_base, name, damage):
    with pytest.raises(MeasureError):
        post.settle_us(damaged(tmp_path, startup_base, name, damage))


# NOISE
LSB_V = 39.0625e-6


def noise_case(tmp_path, **options):
    tmp_path.mkdir(parents=True, exist_ok=True)
    generate.noise_case(tmp_path, **options)
    return tmp_path


def test_noise_operating_point_gain_and_pole(tmp_path):
    result = figures(post.input_lsb_rms, noise_case(tmp_path))
    assert result["balance_mv"] == pytest.approx(10.2)
    assert result["balance_drop"] == pytest.approx(10.2e-3)
    assert (result["frontend_cm"], result["preamp_cm"]) == (pytest.approx(0.475), pytest.approx(0.35))
    assert result["preamp_tail_vsd"] == pytest.approx(0.4)
    assert result["rs_kohm"] == pytest.approx(1.002)
    assert (result["gain_lf"], result["frontend_gain"]) == (pytest.approx(100), pytest.approx(10))
    # 17 dB on a one-pole roll-off from 20 dB lies at 0.9976 of the pole
    pole = 1e6 * ((10 / 10 ** (17 / 20)) ** 2 - 1) ** 0.5
    assert result["frontend_3db"] == pytest.approx(pole, rel=2e-3)
    assert result["frontend_tau_ns"] == pytest.approx(1e9 / (2 * 3.14159265 * pole), rel=2e-3)
    assert result["rs_pair_nv"] == pytest.approx(2 ** 0.5 * 4.07)


def test_noise_input_referred_total_and_block_shares(tmp_path):
    result = figures(lambda folder: post.input_lsb_rms(folder, shares_by_block=True), noise_case(tmp_path))
    referred = 100 * LSB_V
    assert result["input_uv_rms"] == pytest.approx(10)
    assert result["input_lsb_rms"] == pytest.approx(1e-3 / referred)
    assert result["trim_lsb"] == pytest.approx(5e-4 / referred)
    assert result["bias_lsb"] == pytest.approx(2e-4 / referred)
    assert result["preamp_lsb"] == pytest.approx(1e-4 / referred)
    assert result["latch_lsb"] == 0
    assert result["frontend_dac_lsb"] == pytest.approx((1e-6 - 3e-7) ** 0.5 / referred)


def test_noise_slower_pole_reads_a_longer_time_constant(tmp_path):
    fast = figures(post.input_lsb_rms, noise_case(tmp_path / "fast"))
    slow = figures(post.input_lsb_rms, noise_case(tmp_path / "slow", pole_hz=5e5))
    assert slow["frontend_tau_ns"] == pytest.approx(2 * fast["frontend_tau_ns"], rel=3e-3)


def test_noise_without_shares_reads_no_block_file(tmp_path):
    folder = noise_case(tmp_path)
    for block in generate.NOISE_PARTS:
        (folder / f"noise_{block}.dat").unlink()
    result = figures(post.input_lsb_rms, folder)
    assert result["input_lsb_rms"] == pytest.approx(1e-3 / (100 * LSB_V))
    assert "trim_lsb" not in result


@pytest.mark.parametrize("value, expected", [(None, False), ("0", False), ("1.0", True)])
def test_noise_shares_follow_the_by_block_parameter(monkeypatch, value, expected):
    if value is None:
        monkeypatch.delenv("SIGNOFF_BY_BLOCK", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_BY_BLOCK", value)
    assert post.by_block() is expected


def test_noise_blocks_above_the_total_fail(tmp_path):
    with pytest.raises(MeasureError, match="exceed the total"):
        post.input_lsb_rms(str(noise_case(tmp_path, total=5e-4)), shares_by_block=True)


def test_noise_block_with_a_part_missing_fails(tmp_path):
    parts = {**generate.NOISE_PARTS, "bias": (662, [2e-4])}
    with pytest.raises(MeasureError, match="noise parts"):
        post.input_lsb_rms(str(noise_case(tmp_path, parts=parts)), shares_by_block=True)


def test_noise_pole_outside_the_sweep_fails(tmp_path):
    with pytest.raises(MeasureError, match="no crossing"):
        post.input_lsb_rms(str(noise_case(tmp_path, pole_hz=1e9)))


@pytest.fixture(scope="module")
def noise_base(tmp_path_factory):
    return noise_case(tmp_path_factory.mktemp("noise"))


@pytest.mark.parametrize("damage", DAMAGES)
@pytest.mark.parametrize("name", ["sweep", "op", "gain", "frontend", "total", "trim", "bias", "preamp", "latch", "rs"])
def test_noise_damaged_file_fails(tmp_path, noise_base, name, damage):
    with pytest.raises(MeasureError):
        post.input_lsb_rms(damaged(tmp_path, noise_base, f"noise_{name}.dat", damage), shares_by_block=True)


# DAC
def dac_case(tmp_path, **options):
    tmp_path.mkdir(parents=True, exist_ok=True)
    generate.dac_case(tmp_path, **options)
    return tmp_path


def test_dac_ideal_ladder_reads_no_error(tmp_path):
    result = figures(post.full_scale_error_pct, dac_case(tmp_path))
    assert result["dac_code"] == 256
    assert result["full_scale_ua"] == pytest.approx(20 * 511 / 512)
    assert result["ideal_full_scale_ua"] == pytest.approx(20 * 511 / 512)
    assert result["string_ua"] == pytest.approx(10)
    assert (result["ladder_input_v"], result["sh_v"]) == (0.59, 1.18)
    assert result["string_kohm"] == pytest.approx(40)
    for name in ("tail_ratio", "ladder_ratio"):
        assert result[name] == pytest.approx(1), name
    for name in ("gain_error_pct", "first_split_error_pct", "dnl_lsb", "inl_lsb", "mid_dnl_lsb",
                 "mid_error_lsb", "zero_code_na", "sense_offset_mv", "full_scale_error_pct"):
        assert result[name] == pytest.approx(0, abs=1e-6), name


def test_dac_gain_and_zero_code(tmp_path):
    result = figures(post.full_scale_error_pct, dac_case(tmp_path, gain=1.01, zero_a=2e-9))
    full_scale_ua = 20 * 511 / 512 * 1.01 + 0.002
    assert result["full_scale_ua"] == pytest.approx(full_scale_ua)
    assert result["gain_error_pct"] == pytest.approx((full_scale_ua / (20 * 511 / 512) - 1) * 100)
    assert result["zero_code_na"] == pytest.approx(2)
    assert result["full_scale_error_pct"] == pytest.approx((full_scale_ua / (20 * 511 / 512) - 1) * 100)
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("gain", [0.99, 1.01])
def test_dac_full_scale_error_is_a_magnitude_in_both_directions(tmp_path, gain):
    result = figures(post.full_scale_error_pct, dac_case(tmp_path, gain=gain))
    assert result["full_scale_deviation_pct"] == pytest.approx((gain - 1) * 100)
    assert result["full_scale_error_pct"] == pytest.approx(1)


def test_dac_full_scale_follows_the_string_resistance(tmp_path):
    # A 1% longer string asks for 1% less current, so the same ladder reads 1% high
    result = figures(post.full_scale_error_pct, dac_case(tmp_path, string_ohm=40.4e3))
    assert result["string_kohm"] == pytest.approx(40.4)
    assert result["ideal_full_scale_ua"] == pytest.approx(20 * 511 / 512 / 1.01)
    assert result["full_scale_deviation_pct"] == pytest.approx(1)


def test_dac_offset_at_sense_counts_against_the_full_scale(tmp_path):
    # SENSE 1 mV high drives 0.25% more current into the string than VREF alone would
    result = figures(post.full_scale_error_pct, dac_case(tmp_path, sense=0.401, gain=0.401 / 0.4))
    assert result["sense_offset_mv"] == pytest.approx(1)
    assert result["string_ua"] == pytest.approx(10.025)
    assert result["ideal_full_scale_ua"] == pytest.approx(20 * 511 / 512)
    assert result["full_scale_deviation_pct"] == pytest.approx((0.401 / 0.4 - 1) * 100)
    assert result["tail_ratio"] == pytest.approx(1)


def test_dac_heavy_msb_element_gives_known_dnl_inl_and_split(tmp_path):
    result = figures(post.full_scale_error_pct, dac_case(tmp_path, errors={256: 0.511}))
    scale = 511.511 / 511
    assert result["mid_dnl_lsb"] == pytest.approx(1.511 / scale - 1)
    assert result["dnl_lsb"] == pytest.approx(1.511 / scale - 1)
    assert result["inl_lsb"] == pytest.approx(256.511 / scale - 256)
    assert result["first_split_error_pct"] == pytest.approx((2 * 256.511 / 512 - 1) * 100)
    slope = 384.511 / 384
    assert result["mid_error_lsb"] == pytest.approx((256.511 - 64 - 192 * slope) / scale)
    assert result["dnl_bit7"] == pytest.approx(1 / scale - 1)


@pytest.mark.parametrize("errors, bit", [({128: 0.3, 64: -0.1}, 7), ({64: 0.3, 128: -0.1}, 6)])
def test_dac_bit_transitions_read_their_own_element(tmp_path, errors, bit):
    result = figures(post.full_scale_error_pct, dac_case(tmp_path, errors=errors))
    scale = (511 + sum(errors.values())) / 511
    weight = 2 ** bit
    below = sum(error for element, error in errors.items() if element < weight)
    assert result[f"dnl_bit{bit}"] == pytest.approx((1 + errors[weight] - below) / scale - 1)


@pytest.mark.parametrize("errors", [{256: -0.6, 128: 0.25}, {256: 0.25, 128: -0.6}])
def test_dac_dnl_is_the_largest_magnitude_in_both_orders(tmp_path, errors):
    result = figures(post.full_scale_error_pct, dac_case(tmp_path, errors=errors))
    scale = (511 + errors[256] + errors[128]) / 511
    steps = [1 + errors[256] - errors[128], 1 + errors[128]]
    assert result["dnl_lsb"] == pytest.approx(max(abs(step / scale - 1) for step in steps))
    assert result["dnl_lsb"] > 0.5


def test_dac_sweep_that_repeats_a_code_fails(tmp_path):
    with pytest.raises(MeasureError, match="twice"):
        post.full_scale_error_pct(str(dac_case(tmp_path, codes=lambda n: n // 2)))


@pytest.mark.parametrize("option", ["vref", "sense", "string_ohm"])
def test_dac_without_reference_voltage_or_string_drop_fails(tmp_path, option):
    with pytest.raises(MeasureError, match="SENSE"):
        post.full_scale_error_pct(str(dac_case(tmp_path, **{option: 0.0})))


@pytest.fixture(scope="module")
def dac_base(tmp_path_factory):
    return dac_case(tmp_path_factory.mktemp("dac"))


@pytest.mark.parametrize("damage", DAMAGES)
@pytest.mark.parametrize("name", ["dac_op.dat", "dac_reference.dat", "dac_sweep.dat"])
def test_dac_damaged_file_fails(tmp_path, dac_base, name, damage):
    with pytest.raises(MeasureError):
        post.full_scale_error_pct(damaged(tmp_path, dac_base, name, damage))


# SUPPLY
def supply_case(tmp_path, **options):
    generate.supply_case(tmp_path, **options)
    return tmp_path


def test_supply_worst_code_and_path_at_the_top_frequency(tmp_path):
    shares = {("taps", 64): 0.01, ("dac", 256): 0.02, ("taps", 448): 0.03, ("trim", 448): 0.01}
    result = figures(post.supply_ripple_lsb, supply_case(tmp_path, shares=shares))
    assert result["ripple_64_lsb"] == pytest.approx(generate.supply_answer_lsb(0.01), rel=1e-6)
    assert result["ripple_256_lsb"] == pytest.approx(generate.supply_answer_lsb(0.02), rel=1e-6)
    assert result["ripple_lsb"] == pytest.approx(generate.supply_answer_lsb(0.04), rel=1e-6)
    assert result["taps_448_lsb"] == pytest.approx(generate.supply_answer_lsb(0.03), rel=1e-6)
    assert result["worst_hz_448"] == pytest.approx(1e7)
    assert result["all_448_1e6_lsb"] == pytest.approx(generate.supply_answer_lsb(0.004), rel=1e-3)
    assert result["dac_output_448_lsb"] == pytest.approx(result["ripple_448_lsb"], rel=1e-6)
    assert result["balance_256_mv"] == pytest.approx(10.0, abs=1e-6)
    assert result["decision_lsb"] == pytest.approx(result["ripple_lsb"], rel=1e-6)


def test_supply_decision_refers_through_the_lowest_frequency_gain(tmp_path):
    folder = supply_case(tmp_path, shares={("dac", code): 0.01 for code in (64, 256, 448)})
    for code in (64, 256, 448):
        path = folder / f"supply_gain_{code}.dat"
        lines = path.read_text().splitlines()
        last = lines[-1].split()
        last[1], last[4] = f"{12.5:.10e}", f"{-12.5:.10e}"
        path.write_text("\n".join(lines[:-1] + [" ".join(last)]) + "\n")
    result = figures(post.supply_ripple_lsb, folder)
    assert result["decision_lsb"] == pytest.approx(generate.supply_answer_lsb(0.01), rel=1e-6)
    assert result["ripple_lsb"] == pytest.approx(generate.supply_answer_lsb(0.01, gain=25.0), rel=1e-6)


def test_supply_paths_that_miss_the_whole_supply_fail(tmp_path):
    with pytest.raises(MeasureError, match="sum to"):
        post.supply_ripple_lsb(str(supply_case(tmp_path, shares={("dac", 64): 0.01}, whole_error=0.05)))


def test_supply_without_response_fails(tmp_path):
    with pytest.raises(MeasureError, match="no response"):
        post.supply_ripple_lsb(str(supply_case(tmp_path)))


def test_supply_without_gain_fails(tmp_path):
    with pytest.raises(MeasureError, match="no gain"):
        post.supply_ripple_lsb(str(supply_case(tmp_path, gain=0.0, shares={("dac", 64): 0.01})))


@pytest.fixture(scope="module")
def supply_base(tmp_path_factory):
    shares = {("taps", code): 0.01 for code in (64, 256, 448)}
    return generate.supply_case(tmp_path_factory.mktemp("supply"), shares=shares)


@pytest.mark.parametrize("damage", DAMAGES)
@pytest.mark.parametrize("name", ["supply_sweep_448.dat", "supply_gain_256.dat", "supply_taps_448.dat",
                                  "supply_all_64.dat", "supply_dac_current_256.dat"])
def test_supply_damaged_file_fails(tmp_path, supply_base, name, damage):
    with pytest.raises(MeasureError):
        post.supply_ripple_lsb(damaged(tmp_path, supply_base, name, damage))


# TRIM STEP
def write_trim_sweep(path, offsets_mv, codes=None, vb=0.8, vdd=1.2):
    codes = range(len(offsets_mv)) if codes is None else codes
    lines = []
    for index, (offset, code) in enumerate(zip(offsets_mv, codes)):
        count = index + 0.25
        values = [vb + offset * 0.5e-3, vb - offset * 0.5e-3, vb]
        values += [vdd * ((code >> bit) & 1) for bit in (4, 3, 2, 1, 0)]
        lines.append(" ".join(f"{count:.3e} {value:.9e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def trim_offsets(step_mv=0.3, bumps=None):
    offsets, level = [], -16 * step_mv
    for code in range(32):
        if code:
            level += step_mv + (bumps or {}).get(code - 1, 0.0)
        offsets.append(level)
    return offsets


def test_trim_one_wide_step_gives_its_known_deviation(tmp_path):
    write_trim_sweep(tmp_path / "trim_sweep.dat", trim_offsets(bumps={15: 0.1}))
    result = figures(post.trim_steps, tmp_path)
    mean = 9.4 / 31
    assert result["step_mv"] == pytest.approx(mean)
    assert result["step_lsb"] == pytest.approx(mean / (20.0 / 512))
    assert result["largest_step_mv"] == pytest.approx(0.4)
    assert result["smallest_step_mv"] == pytest.approx(0.3)
    assert result["worst_transition"] == 15
    assert result["step_deviation_lsb"] == pytest.approx((0.4 - mean) / (20.0 / 512))
    assert result["step_deviation_pct"] == pytest.approx((0.4 - mean) / mean * 100)


@pytest.mark.parametrize("transition", [0, 15, 30])
@pytest.mark.parametrize("bump, other", [(0.12, -0.05), (-0.12, 0.05)])
def test_trim_worst_step_wherever_it_lies_and_of_either_sign(tmp_path, transition, bump, other):
    bumps = {transition: bump, (transition + 7) % 31: other}
    write_trim_sweep(tmp_path / "trim_sweep.dat", trim_offsets(bumps=bumps))
    result = figures(post.trim_steps, tmp_path)
    assert result["worst_transition"] == transition
    assert result["step_deviation_lsb"] == pytest.approx((0.12 - 0.07 / 31) / (20.0 / 512))


def test_trim_swapped_gate_lines_fail(tmp_path):
    write_trim_sweep(tmp_path / "trim_sweep.dat", [-offset for offset in trim_offsets()])
    with pytest.raises(MeasureError, match="does not rise"):
        post.trim_steps(str(tmp_path))


def test_trim_codes_out_of_order_fail(tmp_path):
    codes = list(range(32))
    codes[3], codes[4] = codes[4], codes[3]
    write_trim_sweep(tmp_path / "trim_sweep.dat", trim_offsets(), codes=codes)
    with pytest.raises(MeasureError, match="trim code"):
        post.trim_steps(str(tmp_path))


def test_trim_short_sweep_fails(tmp_path):
    write_trim_sweep(tmp_path / "trim_sweep.dat", trim_offsets()[:31])
    with pytest.raises(MeasureError):
        post.trim_steps(str(tmp_path))


@pytest.mark.parametrize("damage", DAMAGES)
def test_trim_damaged_file_fails(tmp_path, damage):
    base = tmp_path / "base"
    base.mkdir()
    write_trim_sweep(base / "trim_sweep.dat", trim_offsets())
    with pytest.raises(MeasureError):
        post.trim_steps(damaged(tmp_path, base, "trim_sweep.dat", damage))
