import math
import os
import sys

from . import measure

# Inputs of the whole-circuit deck, in conversion order.
INPUTS_MV = {
    "convert": [2.5, 17.5, 10.0],
}


def figures(bench, path, vdd):
    time, (code, done) = measure.read_columns(path, 2)
    results = measure.conversions(time, done, code, vdd / 2)
    inputs = INPUTS_MV[bench]
    if len(results) != len(inputs):
        raise measure.MeasureError(f"{len(results)} results, expected {len(inputs)}")
    codes = [value for _, value in results]
    lines = [f"code_{number} = {value}" for number, value in enumerate(codes)]
    lines.append(f"error_lsb = {abs(measure.largest_error(codes, inputs)):.3f}")
    lines.append(f"clocks_per_conversion = {measure.clocks_per_conversion([t for t, _ in results])}")
    return lines


# BLOCK BENCHES
def gm_ratio(folder):
    """Load margin at the balance point, from the drop sweep, the operating point and two AC runs."""
    drop, (outp, outn) = measure.read_vectors(os.path.join(folder, "load_sweep.dat"), 2, minimum=3)
    outdiff = [p - n for p, n in zip(outp, outn)]
    balance_drop = measure.first_crossing(drop, outdiff, 0.0)
    below = measure.value_at(drop, outdiff, balance_drop - 0.5e-3)
    above = measure.value_at(drop, outdiff, balance_drop + 0.5e-3)

    _, point = measure.read_vectors(os.path.join(folder, "load_op.dat"), 6)
    sh_v, sl_v, vb_v, outp_v, outn_v, taph_current = (column[0] for column in point)

    # Each output takes 1 A of test current, so the conductance is the real part of 1/V
    _, (common_p, common_n) = measure.read_complex(os.path.join(folder, "load_common.dat"), 2)
    _, (differential_p, differential_n) = measure.read_complex(os.path.join(folder, "load_differential.dat"), 2)
    gcm = _conductance(2, common_p[0] + common_n[0])
    gdm = _conductance(2, differential_p[0] - differential_n[0])
    if gcm == gdm:
        raise measure.MeasureError("common and antiphase conductances are equal")
    return [
        ("balance_drop", balance_drop),
        ("below", below),
        ("above", above),
        ("balance_mv", balance_drop * 1e3),
        ("drop_gain", (above - below) / 1e-3),
        ("sh_v", sh_v),
        ("sl_v", sl_v),
        ("vb_v", vb_v),
        ("outp_v", outp_v),
        ("outn_v", outn_v),
        ("taps_ua", -taph_current * 1e6),
        ("gcm_us", gcm * 1e6),
        ("gdm_us", gdm * 1e6),
        ("gm_ratio", (gcm + gdm) / (gcm - gdm)),
    ]


def _conductance(current, voltage):
    if voltage == 0:
        raise measure.MeasureError("no voltage at the injection node")
    return (current / voltage).real


def tap_currents_ua(folder):
    """Largest current into TAPH and TAPL over the worst trim and code states."""
    def current_ua(name, minimum=1):
        _, (current,) = measure.read_vectors(os.path.join(folder, f"taps_{name}.dat"), 1, minimum)
        return measure.worst(current) * 1e6

    balanced = current_ua("balanced")
    over_c31 = current_ua("over_c31", minimum=6)
    over_c0 = current_ua("over_c0", minimum=6)
    low_c0 = current_ua("low_c0")
    low_c31 = current_ua("low_c31")
    return [
        ("balanced_ua", balanced),
        ("over_c31_ua", over_c31),
        ("over_c0_ua", over_c0),
        ("high_ua", measure.worst([balanced, over_c31, over_c0])),
        ("low_c0_ua", low_c0),
        ("low_c31_ua", low_c31),
        ("low_ua", measure.worst([low_c0, low_c31])),
    ]


# Decision instants of the settle deck, each with the instant that reads the same code settled
SETTLE_DECISIONS_US = {
    "msb_up": (4.875, "settled_a", 8.9),
    "msb_down": (13.875, "settled_b", 17.9),
    "bit_up": (21.875, "settled_c", 26.9),
    "bit_down": (30.875, "settled_d", 35.9),
}
SETTLE_STEPS_US = {"step4": 38.9, "step8": 41.9, "below": 44.9}


def settle_error_lsb(folder):
    """Front-end error at each decision instant against its settled value, in LSB of input."""
    time, (prep, pren) = measure.read_vectors(os.path.join(folder, "settle.dat"), 2, minimum=100)
    difference = [p - n for p, n in zip(prep, pren)]
    at = {}
    for decision, (decision_us, settled, settled_us) in SETTLE_DECISIONS_US.items():
        at[decision] = measure.value_at(time, difference, decision_us * 1e-6)
        at[settled] = measure.value_at(time, difference, settled_us * 1e-6)
    for step, step_us in SETTLE_STEPS_US.items():
        at[step] = measure.value_at(time, difference, step_us * 1e-6)

    # The 8 LSB input step must read twice the 4 LSB step, and a lower DAC code must move the
    # output the same way as a higher drop, or the unit is wrong
    lsb = (at["step4"] - at["settled_d"]) / 4
    if lsb == 0:
        raise measure.MeasureError("the 4 LSB input step does not move the output")
    step_ratio = (at["step8"] - at["settled_d"]) / (at["step4"] - at["settled_d"])
    dac_step_lsb = (at["below"] - at["settled_d"]) / lsb
    if abs(step_ratio - 2) > 0.2:
        raise measure.MeasureError(f"input steps disagree: the 8 LSB step reads {step_ratio:.3f} times the 4 LSB one")
    if dac_step_lsb < 0.3:
        raise measure.MeasureError(f"DAC step and input step disagree: one code down reads {dac_step_lsb:.3f} LSB")

    errors = [abs(at[decision] - at[settled]) / abs(lsb)
              for decision, (_, settled, _) in SETTLE_DECISIONS_US.items()]
    names = list(SETTLE_DECISIONS_US) + [settled for _, settled, _ in SETTLE_DECISIONS_US.values()]
    return ([(name, at[name]) for name in names + list(SETTLE_STEPS_US)]
            + [("lsb", lsb), ("step_ratio", step_ratio), ("dac_step_lsb", dac_step_lsb)]
            + [(f"e{number}", error) for number, error in enumerate(errors, 1)]
            + [("error_lsb", measure.worst(errors))])


def phase_margin_deg(folder):
    """Phase margin of the reference loop, from the admittance at SENSE with the loop closed and open."""
    def admittance(name):
        path = os.path.join(folder, f"reference_{name}.dat")
        frequency, (current, voltage) = measure.read_complex(path, 2, minimum=10)
        if any(v == 0 for v in voltage):
            raise measure.MeasureError(f"no voltage at SENSE in the {name} run")
        return frequency, [-i / v for i, v in zip(current, voltage)]

    frequency, closed = admittance("closed")
    open_frequency, opened = admittance("open")
    if open_frequency != frequency:
        raise measure.MeasureError("the closed and open runs differ in frequency")
    if any(y == 0 for y in opened):
        raise measure.MeasureError("no admittance at SENSE in the open run")
    loop_gain = [c / o - 1 for c, o in zip(closed, opened)]
    if any(gain == 0 for gain in loop_gain):
        raise measure.MeasureError("no loop gain")
    gain_db = [20 * math.log10(abs(gain)) for gain in loop_gain]
    phase_deg = measure.unwrapped_phase_deg(loop_gain)

    if gain_db[0] < 20:
        raise measure.MeasureError(f"loop gain at {frequency[0]:.3g} Hz is {gain_db[0]:.1f} dB, below 20 dB")
    if abs(phase_deg[0]) > 30:
        raise measure.MeasureError(
            f"loop phase at {frequency[0]:.3g} Hz is {phase_deg[0]:.1f} deg, so the feedback is not negative")
    unity_hz = measure.first_crossing(frequency, gain_db, 0.0, direction=-1)
    phase_at_unity = measure.value_at(frequency, phase_deg, unity_hz)
    return [
        ("unity_hz", unity_hz),
        ("phase_at_unity", phase_at_unity),
        ("dc_gain_db", gain_db[0]),
        ("unity_mhz", unity_hz / 1e6),
        ("phase_margin_deg", 180 + phase_at_unity),
    ]


# Nominal resistances that turn the startup deck's drops into currents. Only the ratio of each
# current to its final value is judged, so a corner's sheet resistance does not matter.
RS_OHM = 1e3
STRING_OHM = 40 * RS_OHM
PREAMP_LOAD_OHM = 74e3


def startup_run(path):
    """Settling time of one supply ramp: from VDD at 90% to the last time a bias current is 1% off."""
    time, columns = measure.read_vectors(path, 12, minimum=100)
    vdd, sense, taph, sh, tapl, sl, source, vb, gh, gl, prep, pren = columns
    currents = {
        "string": [value / STRING_OHM for value in sense],
        "vb_replica": [(tap - node) / RS_OHM for tap, node in zip(tapl, source)],
        "branch_high": [(tap - node) / RS_OHM for tap, node in zip(taph, sh)],
        "branch_low": [(tap - node) / RS_OHM for tap, node in zip(tapl, sl)],
        "trim_tail": [(2 * gate - high - low) / RS_OHM for gate, high, low in zip(vb, gh, gl)],
        "preamp_tail": [(plus + minus) / PREAMP_LOAD_OHM for plus, minus in zip(prep, pren)],
    }
    currents["dac_output"] = [high - low for high, low in zip(currents["branch_high"], currents["branch_low"])]

    # A block that never started ends at a few nA, where the ratio to the final value means nothing
    for name, current in currents.items():
        if abs(current[-1]) < 0.5e-6:
            raise measure.MeasureError(f"{path}: {name} ends at {current[-1]:.3g} A, below 0.5 uA")
    errors = [[abs(value / current[-1] - 1) for value in current] for current in currents.values()]
    worst = [max(at_time) for at_time in zip(*errors)]

    t90 = measure.first_crossing(time, vdd, 0.9 * vdd[-1], direction=1)
    t_out = measure.last_crossing(time, worst, 0.01)
    if time[-1] - t_out < 10e-6:
        raise measure.MeasureError(f"{path}: a bias current still moves in the last 10 us")
    return t90, t_out


def settle_us(folder):
    """Start-up time after the 1 us and the 100 us supply ramp, and the longer of the two."""
    # The slow ramp still climbs for 10 us after 90%, so currents that follow VDD (the DAC tail)
    # set its figure rather than the start-up circuit
    lines, settle = [], {}
    for kind in ("fast", "slow"):
        t90, t_out = startup_run(os.path.join(folder, f"startup_{kind}.dat"))
        settle[kind] = (t_out - t90) * 1e6
        lines += [("t90", t90), ("t_out", t_out), (f"settle_{kind}_ramp_us", settle[kind])]
    return lines + [("settle_us", measure.worst(list(settle.values())))]


# Noise parts that the noise deck writes for each block, one a line
NOISE_PARTS = {"trim": 912, "bias": 663, "preamp": 57, "latch": 525}
CHECK_CURRENT_A = 1e-6


def by_block():
    """The noise deck's by_block parameter, which only a datasheet run sets."""
    return float(os.environ.get("SIGNOFF_BY_BLOCK", "0")) > 0


def input_lsb_rms(folder, shares_by_block=None):
    """Input-referred noise at balance from the integrated noise of ngspice, and each block's share
    when the deck wrote the parts."""
    if shares_by_block is None:
        shares_by_block = by_block()

    def path(name):
        return os.path.join(folder, f"noise_{name}.dat")

    def single(name, count):
        return [column[0] for column in measure.read_vectors(path(name), count)[1]]

    drop, (prep, pren) = measure.read_vectors(path("sweep"), 2, minimum=3)
    balance_drop = measure.first_crossing(drop, [p - n for p, n in zip(prep, pren)], 0.0)
    outp, outn, prep_op, pren_op, vdd, tail, rcheck = single("op", 7)

    _, (gain_p, gain_n, front_p, front_n) = measure.read_complex(path("gain"), 4)
    gain_lf = abs(gain_p[0] - gain_n[0])
    frontend_gain = abs(front_p[0] - front_n[0])
    if gain_lf == 0 or frontend_gain == 0:
        raise measure.MeasureError("no gain at 1 kHz")
    frequency, (pole_p, pole_n) = measure.read_complex(path("frontend"), 2, minimum=10)
    frontend_db = [20 * math.log10(abs(p - n)) if p != n else -math.inf for p, n in zip(pole_p, pole_n)]
    corner_db = 20 * math.log10(frontend_gain) - 3
    frontend_3db = measure.first_crossing(frequency, frontend_db, corner_db, direction=-1)

    (total,) = single("total", 1)
    (rs_spectrum,) = single("rs", 1)
    referred = gain_lf * measure.LSB_MV * 1e-3
    shares = []
    if shares_by_block:
        # The front end and the DAC are what remains, as their schematic devices are not listed
        squares = {}
        for block, parts in NOISE_PARTS.items():
            _, (values,) = measure.read_vectors(path(block), 1, increasing=False)
            if len(values) != parts:
                raise measure.MeasureError(f"{path(block)}: {len(values)} noise parts, expected {parts}")
            squares[block] = sum(value * value for value in values)
        squares["frontend_dac"] = total * total - sum(squares.values())
        if squares["frontend_dac"] < 0:
            raise measure.MeasureError("block contributions exceed the total")
        shares = [(f"{block}_lsb", math.sqrt(squares[block]) / referred) for block in ["frontend_dac", *NOISE_PARTS]]

    return [
        ("balance_drop", balance_drop),
        ("balance_mv", balance_drop * 1e3),
        ("frontend_cm", (outp + outn) / 2),
        ("preamp_cm", (prep_op + pren_op) / 2),
        ("preamp_tail_vsd", vdd - tail),
        ("rs_kohm", rcheck / CHECK_CURRENT_A / 1e3),
        ("gain_lf", gain_lf),
        ("frontend_gain", frontend_gain),
        ("frontend_3db", frontend_3db),
        ("frontend_tau_ns", 1 / (2 * math.pi * frontend_3db) * 1e9),
        *shares,
        ("input_uv_rms", total / gain_lf * 1e6),
        ("input_lsb_rms", total / referred),
        ("rs_pair_nv", math.sqrt(2) * rs_spectrum * 1e9),
    ]


DAC_WEIGHTS = [256, 128, 64, 32, 16, 8, 4, 2, 1]
DAC_IDEAL_FULL_SCALE_A = 20e-6 * 511 / 512
SIDE_STRING_A = 10e-6


def dac_code(vdd, bits):
    return sum(weight * bit for weight, bit in zip(DAC_WEIGHTS, bits)) / vdd


def full_scale_error_pct(folder):
    """Full scale, gain error, DNL and INL of the DAC from a sweep of every code."""
    _, (ladder_input, sh, vdd, *bits) = measure.read_vectors(os.path.join(folder, "dac_op.dat"), 12)

    # VREF over the string's own resistance, so an offset at SENSE counts against the full scale
    _, columns = measure.read_vectors(os.path.join(folder, "dac_reference.dat"), 3)
    vref, sense, side = (column[0] for column in columns)
    if vref <= 0 or sense <= 0 or side <= 0:
        raise measure.MeasureError("no reference voltage, no voltage at SENSE or no drop on the string copy")
    string_ohm = side / SIDE_STRING_A
    string = sense / string_ohm
    ideal_full_scale = 2 * 511 / 512 * vref / string_ohm

    # Eight steps a code, so every eighth point is a settled code
    sweep = os.path.join(folder, "dac_sweep.dat")
    index, (out, dump, sweep_vdd, *sweep_bits) = measure.read_vectors(sweep, 12, minimum=8 * 511 + 1)
    sink, total = [None] * 512, [None] * 512
    for point in range(0, 8 * 511 + 1, 8):
        code = math.floor(dac_code(sweep_vdd[point], [bit[point] for bit in sweep_bits]) + 0.5)
        if not 0 <= code <= 511 or sink[code] is not None:
            raise measure.MeasureError(f"{sweep}: index {index[point]:g} reads code {code} twice or out of range")
        sink[code] = out[point]
        total[code] = out[point] + dump[point]

    lsb = (sink[511] - sink[0]) / 511
    if lsb <= 0:
        raise measure.MeasureError("full scale does not exceed the zero-code current")
    inl = [(current - sink[0]) / lsb - code for code, current in enumerate(sink)]
    dnl = [(later - earlier) / lsb - 1 for earlier, later in zip(sink, sink[1:])]
    trim_slope = (sink[448] - sink[64]) / 384
    mid_error = [(sink[code] - sink[64] - (code - 64) * trim_slope) / lsb for code in (255, 256)]
    full_scale_ua = sink[511] * 1e6
    deviation_pct = (sink[511] / ideal_full_scale - 1) * 100
    return [
        ("ladder_input_v", ladder_input[0]),
        ("string_ua", string * 1e6),
        ("string_kohm", string_ohm / 1e3),
        ("sense_offset_mv", (sense - vref) * 1e3),
        ("tail_ratio", total[511] / (2 * string)),
        ("ladder_ratio", sink[511] / total[511] * 512 / 511),
        ("ideal_full_scale_ua", ideal_full_scale * 1e6),
        ("sh_v", sh[0]),
        ("dac_code", dac_code(vdd[0], [bit[0] for bit in bits])),
        ("full_scale_ua", full_scale_ua),
        ("gain_error_pct", (sink[511] / DAC_IDEAL_FULL_SCALE_A - 1) * 100),
        ("first_split_error_pct", (2 * sink[256] / total[256] - 1) * 100),
        ("dnl_lsb", max(abs(value) for value in dnl)),
        ("inl_lsb", max(abs(value) for value in inl)),
        ("mid_dnl_lsb", dnl[255]),
        ("mid_error_lsb", max(abs(value) for value in mid_error)),
        ("zero_code_na", sink[0] * 1e9),
        ("full_scale_deviation_pct", deviation_pct),
        ("full_scale_error_pct", abs(deviation_pct)),
    ] + [(f"dnl_bit{bit}", dnl[2 ** bit - 1]) for bit in range(1, 8)]


# Supply paths of the supply deck, each fed through its own 0 V source, and the codes it balances
SUPPLY_PATHS = ["taps", "dac", "dump", "trim", "bias", "preamp", "logic"]
SUPPLY_CODES = [64, 256, 448]
RIPPLE_V = 20e-3


def supply_response(folder, name, code):
    """Frequency and the preamplifier's differential AC output of one supply bench run."""
    path = os.path.join(folder, f"supply_{name}_{code}.dat")
    frequency, (prep, pren) = measure.read_complex(path, 2, minimum=10)
    return frequency, [p - n for p, n in zip(prep, pren)]


def supply_referred_lsb(folder, name, code):
    """Frequency and the ripple of run NAME at CODE referred to the drop, in LSB for RIPPLE_V."""
    frequency, gain = supply_response(folder, "gain", code)
    return frequency, referred_lsb(frequency, gain, *supply_response(folder, name, code), f"{name} run at code {code}")


def referred_lsb(frequency, gain, output_frequency, output, name):
    """Output over the gain from the drop at each frequency, in LSB for RIPPLE_V."""
    if any(g == 0 for g in gain):
        raise measure.MeasureError(f"no gain from the drop for the {name}")
    if output_frequency != frequency:
        raise measure.MeasureError(f"the {name} and its gain run differ in frequency")
    return [abs(o / g) * RIPPLE_V / (measure.LSB_MV * 1e-3) for o, g in zip(output, gain)]


def supply_ripple_lsb(folder):
    """Input-referred ripple for 20 mV on the supply, worst over frequency, by code and by path."""
    lines, worst_codes, decision_codes = [], [], []
    for code in SUPPLY_CODES:
        drop, (prep, pren) = measure.read_vectors(os.path.join(folder, f"supply_sweep_{code}.dat"), 2, minimum=3)
        lines.append((f"balance_{code}_mv", measure.first_crossing(drop, [p - n for p, n in zip(prep, pren)], 0.0) * 1e3))
        frequency, gain = supply_response(folder, "gain", code)
        _, output = whole = supply_response(folder, "all", code)
        total = referred_lsb(frequency, gain, *whole, f"all run at code {code}")

        # The paths add as phasors, so their sum must give the run with the ripple on every path
        summed = [0j] * len(frequency)
        for name in SUPPLY_PATHS:
            path = supply_response(folder, name, code)
            summed = [s + o for s, o in zip(summed, path[1])]
            lines.append((f"{name}_{code}_lsb", max(referred_lsb(frequency, gain, *path, f"{name} run at code {code}"))))
        if all(o == 0 for o in output):
            raise measure.MeasureError(f"no response to the supply at code {code}")
        mismatch = max(abs(s - o) / abs(o) for s, o in zip(summed, output) if o != 0)
        if mismatch > 0.01:
            raise measure.MeasureError(f"paths at code {code} sum to {mismatch:.1%} off the whole supply")

        # The DAC pin current with the ripple on every path, referred through the gain from SH
        _, (current_gain_p, current_gain_n) = measure.read_complex(
            os.path.join(folder, f"supply_current_{code}.dat"), 2, minimum=10)
        _, (dac_current,) = measure.read_complex(os.path.join(folder, f"supply_dac_current_{code}.dat"), 1, minimum=10)
        through_dac = [abs(i * (p - n) / g) * RIPPLE_V / (measure.LSB_MV * 1e-3)
                       for i, p, n, g in zip(dac_current, current_gain_p, current_gain_n, gain)]
        lines.append((f"dac_output_{code}_lsb", max(through_dac)))

        # The same output referred through the gain at the lowest frequency, as the decision of a
        # slow input sees it
        at_decision = [abs(o / gain[0]) * RIPPLE_V / (measure.LSB_MV * 1e-3) for o in output]
        lines.append((f"decision_{code}_lsb", max(at_decision)))
        decision_codes.append(max(at_decision))

        worst = max(range(len(frequency)), key=lambda index: total[index])
        for hertz in (1e4, 1e5, 1e6, 1e7):
            lines.append((f"all_{code}_{hertz:.0e}_lsb".replace("+0", ""), measure.value_at(frequency, total, hertz)))
        lines += [(f"worst_hz_{code}", frequency[worst]), (f"ripple_{code}_lsb", total[worst])]
        worst_codes.append(total[worst])
    return lines + [("decision_lsb", max(decision_codes)), ("ripple_lsb", max(worst_codes))]


TRIM_CODES = 32


def trim_steps(folder):
    """Mean trim step and the largest deviation of a step from it, from the gate offset at every code."""
    _, (gh, gl, vb, *pins) = measure.read_vectors(os.path.join(folder, "trim_sweep.dat"), 8, minimum=TRIM_CODES)
    if len(gh) != TRIM_CODES:
        raise measure.MeasureError(f"{len(gh)} trim codes in the sweep, expected {TRIM_CODES}")
    high = max(max(pin) for pin in pins) / 2
    for index in range(TRIM_CODES):
        bits = [1 if pin[index] > high else 0 for pin in pins]
        code = sum(bit << (4 - position) for position, bit in enumerate(bits))
        if code != index:
            raise measure.MeasureError(f"point {index} of the sweep holds trim code {code}")
    offset_mv = [(h - l) * 1e3 for h, l in zip(gh, gl)]
    steps = [later - earlier for earlier, later in zip(offset_mv, offset_mv[1:])]
    mean = (offset_mv[-1] - offset_mv[0]) / (TRIM_CODES - 1)
    if mean <= 0:
        raise measure.MeasureError("the gate offset does not rise with the trim code")
    deviations = [step - mean for step in steps]
    worst = max(range(len(steps)), key=lambda index: abs(deviations[index]))
    return [
        ("vb_v", vb[0]),
        ("offset_c0_mv", offset_mv[0]),
        ("offset_c16_mv", offset_mv[16]),
        ("offset_c31_mv", offset_mv[-1]),
        ("step_mv", mean),
        ("step_lsb", mean / measure.LSB_MV),
        ("smallest_step_mv", min(steps)),
        ("largest_step_mv", max(steps)),
        ("worst_transition", worst),
        ("step_deviation_pct", abs(deviations[worst]) / mean * 100),
        ("step_deviation_lsb", abs(deviations[worst]) / measure.LSB_MV),
    ]


BLOCK_BENCHES = {
    "dac": full_scale_error_pct,
    "noise": input_lsb_rms,
    "startup": settle_us,
    "reference": phase_margin_deg,
    "settle": settle_error_lsb,
    "load": gm_ratio,
    "taps": tap_currents_ua,
    "supply": supply_ripple_lsb,
    "trim_step": trim_steps,
}


def main(argv):
    bench = argv[1]
    folder = os.environ["SIGNOFF_DIR"]
    try:
        if bench in BLOCK_BENCHES:
            lines = [f"{name} = {value:.10e}" for name, value in BLOCK_BENCHES[bench](folder)]
        else:
            lines = figures(bench, os.path.join(folder, f"{bench}.dat"), float(os.environ["SIGNOFF_VDD"]))
    except measure.MeasureError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
