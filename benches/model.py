import math
import os
import random
import re
import sys

sys.path.insert(0, os.getcwd())

from gemrail import model, trim
from gemrail.measure import LSB_MV, MeasureError, read_columns
from gemrail.session import Spice, SpiceError

KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
BIT_NAMES = [f"d{k}" for k in range(8, -1, -1)]
TRIM_NAMES = [f"t{k}" for k in range(4, -1, -1)]

# BLOCK RUN STATES
# Every point of the block run is one state of DAC code, trim code and extra drop, and one DC
# sweep of an index walks through all of them. Each new analysis in ngspice starts with gmin
# stepping, about 2.5 s on these blocks, while a step of the sweep starts from the point before.
# The sweep jumps from state to state in whole steps, because points in the middle of a bit's
# ramp would leave the driving buffers half way and fail to converge.
DAC_CODES = (0, *(1 << k for k in range(model.BITS)), model.TOP_CODE)
GAIN_CODES = (64, 448)
OFFSET_CODE = 256
TRIM_CODES = (17, 18, 20, 24, 0)
BALANCES = ((OFFSET_CODE, 24), (GAIN_CODES[0], model.TRIM_ZERO), (GAIN_CODES[1], model.TRIM_ZERO),
            (OFFSET_CODE, model.TRIM_ZERO), *((OFFSET_CODE, c) for c in TRIM_CODES if c != 24))
# The comparator input is linear within a few mV of balance, so nine points 0.5 mV apart place
# the crossing and its slope. The window holds more than 5 sigma of the offset at slow.
WINDOW_MV, BALANCE_POINTS = 2.0, 9
JUMP_MV = 2.56
NOISE_BAND = "dec 5 0.1 1g"

# HOST TRIM WITH NOISE
# The offset samples are drawn with the mean and sigma of the offset bench over 40 mismatch
# samples at slow, the only corner where the offset is sampled.
OFFSET_MEAN_MV, OFFSET_SIGMA_MV = 0.008, 0.362
OFFSET_SAMPLES = 40
EDGE_OFFSETS_MV = (-4.0, 4.0)
TRIALS = 10
# The datasheet takes the mean of 8 conversions at every trim point and for the reading.
# A single reading carries about 0.8 LSB rms of noise and the two-point codes add half of theirs
# each, so a single trimmed reading misses 2 LSB in a few percent of cases. Eight cut the noise
# to a third at 80 us a point. The model draws the noise of the .noise estimate afresh for
# every decision, although its flicker part is shared by neighbouring conversions, so the
# share for the mean of 8 is an upper bound.
DATASHEET_REPEATS = 8
CHECK_MV = 10.00
SEED = 1


def balance_offsets(c):
    """Extra drops of one balance sweep, about where trim code C should balance."""
    centre = (c - model.TRIM_ZERO) * trim.STEP_MV
    step = 2 * WINDOW_MV / (BALANCE_POINTS - 1)
    return [centre - WINDOW_MV + k * step for k in range(BALANCE_POINTS)]


def approach(last, code, c, extra_mv):
    """Bridge states from the state LAST to the state (CODE, C, EXTRA_MV), that one left out.

    Sweep steps that change the trim often fail to converge and fall back to gmin stepping. We
    met it when one pin turned off and another on in one step, when T3 turned on, and when T4
    turned off while the drop jumped by its shift. So the sweep starts at c = 24, the pins that
    clear turn off one at a time before the others turn on, and before T3 or T4 turns off the
    drop moves to its next balance in steps of at most JUMP_MV. A step that still fails costs one
    gmin stepping and gives the same operating point.
    """
    last_code, last_c, last_mv = last
    bridges = []
    distance_mv = extra_mv - (c - model.TRIM_ZERO) * trim.STEP_MV
    for k in range(model.TRIM_BITS):
        if not (last_c >> k & 1 and not c >> k & 1):
            continue
        last_c &= ~(1 << k)
        next_mv = (last_c - model.TRIM_ZERO) * trim.STEP_MV + distance_mv
        if (1 << k) * trim.STEP_MV >= JUMP_MV:
            _, from_c, from_mv = bridges[-1] if bridges else last
            steps = math.ceil(abs(next_mv - from_mv) / JUMP_MV)
            bridges += [(last_code, from_c, from_mv + (next_mv - from_mv) * j / steps) for j in range(1, steps + 1)]
        bridges.append((last_code, last_c, next_mv))
    return [state for state in bridges if state != (code, c, extra_mv)]


def balance_walk():
    """Order in which a balance sweep visits its points: from the centre down to the low end,
    part way back, up to the high end and back to the centre. No step crosses balance by more
    than 1.5 mV, and every trim change starts at balance."""
    half = BALANCE_POINTS // 2
    return [*range(half, -1, -1), half // 2, *range(half + 1, BALANCE_POINTS), half + half // 2, half]


def sweep_states():
    """States of the block run as (DAC code, trim code, extra drop in mV), the index of each DAC
    state, and the indices of each balance sweep's points in rising order of the drop."""
    walk = balance_walk()
    groups = [BALANCES[0], *((code, None) for code in DAC_CODES), *BALANCES[1:]]
    states, dac, sweeps = [], {}, {}
    for code, c in groups:
        if c is None:
            targets = [(code, model.TRIM_ZERO, 0.0)]
        else:
            offsets = balance_offsets(c)
            targets = [(code, c, offsets[k]) for k in walk]
        if states:
            states += approach(states[-1], *targets[0])
        if c is None:
            dac[code] = len(states)
        else:
            sweeps[(code, c)] = [len(states) + walk.index(k) for k in range(BALANCE_POINTS)]
        states += targets
    return states, dac, sweeps


STATES, DAC_STATES, SWEEPS = sweep_states()


def pwl_points(levels):
    """PWL table over the sweep index that holds each level from one index to the next."""
    points = []
    for index, level in enumerate(levels):
        points += [index - 0.2, level, index + 0.2, level]
    points[0] = -1.0
    points[-2] = len(levels) + 1.0
    return ", ".join(f"{x:.6g}" for x in points)


def pin_lines(name, bits, buffered=True):
    """Pin NAME driven over the sweep index with BITS, one level a state, through a kit buffer."""
    source = f"pwl(v(index), {pwl_points(bits)})"
    if not buffered:
        return [f"b{name} {name} 0 v = {{vdd}} * {source}"]
    return [f"bpin_{name} pin_{name} 0 v = {{vdd}} * {source}", f"x{name} {name} pin_{name} vdd 0 sg13g2_buf_1"]


def block_deck(header, netlist, temp=None):
    """Deck of the analog chain as gr_analog wires it, with the DAC read at SH."""
    code_sum = " + ".join(f"{1 << k} * v(d{k})" for k in range(model.BITS))
    lines = [
        "gemrail model: block figures for the behavioural model",
        f".include {header}",
        f".include {netlist}",
        f".include {KIT_CELLS}",
    ]
    if temp is not None:
        lines.append(f".temp {temp}")
    lines += [
        "",
        "* SUPPLY, TAPS AND REFERENCE",
        "* The tap drop follows the code, so the front end stays near balance. The sweep source",
        "* adds the extra drop of each state and vdrop is the input of the noise run.",
        "vsupply vdd 0 {vdd}",
        "vtaph taph 0 {vdd-2m}",
        f"bfollow taph drop v = {LSB_MV * 1e-3:.7g} * ({code_sum}) / {{vdd}}",
        "vdrop drop sweep dc 0 ac 1",
        f"bsweep sweep tapl v = 1e-3 * pwl(v(index), {pwl_points([extra for *_, extra in STATES])})",
        "vreference refin 0 {vref}",
        "rreference refin vref 1k",
        "creference vref 0 1p",
        "",
        "* CIRCUIT",
        "xbias vref tapl vb nbias pbias vdd 0 gr_bias",
        "xfrontend taph tapl sh sl gh gl outp outn 0 gr_frontend",
        "xtrim vb gh gl t4 t3 t2 t1 t0 nbias vdd 0 gr_trim",
        "vout sh out 0",
        "vdump vdd dump 0",
        "xdac out dump " + " ".join(BIT_NAMES) + " nbias vdd 0 gr_dac",
        "xpreamp outp outn prep pren pbias vdd 0 gr_preamp",
        "xlatch prep pren latch cmp vdd 0 gr_latch",
        "xcmp cmp_load cmp vdd 0 sg13g2_buf_1",
        "",
        "* LOGIC DRIVERS, LATCH IN RESET",
        "* Kit buffers drive every digital input, as the logic does.",
        "xlatchbuf latch 0 vdd 0 sg13g2_buf_1",
        "vindex index 0 0",
    ]
    lines += ["", "* TRIM PINS",
              "* A sweep step in which a kit buffer on a trim pin switches does not converge and falls",
              "* back to gmin stepping, so the trim pins are driven at the rails with no buffer. The",
              "* buffers feed only the static trim inverters, and their noise is negligible there."]
    for name in TRIM_NAMES:
        lines += pin_lines(name, [c >> int(name[1:]) & 1 for _, c, _ in STATES], buffered=False)
    lines += ["", "* DAC CODE"]
    for name in BIT_NAMES:
        lines += pin_lines(name, [code >> int(name[1:]) & 1 for code, _, _ in STATES])
    lines += ["", ".end", ""]
    return "\n".join(lines)


class Blocks:
    """One ngspice process on the block deck, so every figure comes from one mismatch draw."""

    def __init__(self, spice, run):
        self.spice = spice
        self.run = run

    def sweep(self):
        """DAC currents of DAC_CODES and the balance of each of BALANCES, from one DC sweep."""
        last = len(STATES) - 1
        self.spice.command(f"dc vindex 0 {last} 1")
        self.spice.command("let comparator = v(prep) - v(pren)")
        self.spice.command("let frontend = v(outp) - v(outn)")
        self.spice.command("wrdata sweep.dat comparator frontend i(vout) i(vdrop)")
        index, (comparator, frontend, sink, tap) = read_columns(os.path.join(self.run, "sweep.dat"), 4)
        if len(index) != len(STATES) or any(abs(x - i) > 1e-9 for i, x in enumerate(index)):
            raise MeasureError(f"block sweep has {len(index)} points, expected {len(STATES)} at whole indices")
        currents = {code: sink[i] * 1e6 for code, i in DAC_STATES.items()}
        points = {}
        for code, c in BALANCES:
            span = SWEEPS[(code, c)]
            extras = [STATES[i][2] for i in span]

            def column(values, scale):
                return [values[i] * scale for i in span]

            extra_mv, comparator_gain = model.balance_point(extras, column(comparator, 1e3))
            _, frontend_gain = model.balance_point(extras, column(frontend, 1e3))
            points[(code, c)] = {
                "extra_mv": extra_mv, "gain": frontend_gain, "comparator_gain": comparator_gain,
                "sink_ua": model.interpolate(extras, column(sink, 1e6), extra_mv),
                "tap_low_ua": abs(model.interpolate(extras, column(tap, 1e6), extra_mv))}
        return currents, points

    def scalar(self, name):
        output = self.spice.command(f"print {name}")
        match = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", output, re.MULTILINE)
        if not match:
            raise MeasureError(f"no value for {name}: {output.strip()}")
        return float(match.group(1))

    def noise(self, point):
        """Input-referred rms noise at the balance of code 256 and c = 16, in mV.

        The state and band are those of the noise bench. The run must return to c = 16 first,
        since the sweep ends at another trim code, and a noise run left there read about 8% high at
        slow. The comparator slope of the sweep stands in for the bench's gain at 1 kHz (0.2%
        apart at slow), because an AC run would cost another operating point. Five points a
        decade read 0.4% below ten at slow.
        """
        centre = SWEEPS[(OFFSET_CODE, model.TRIM_ZERO)][BALANCE_POINTS // 2]
        self.spice.command(f"alter vindex dc={centre}")
        self.spice.command(f"alter vdrop dc={(point['extra_mv'] - STATES[centre][2]) * 1e-3:.6e}")
        self.spice.command(f"noise v(prep,pren) vdrop {NOISE_BAND} 1")
        total = self.scalar("onoise_total")
        gain = point["comparator_gain"]
        if not gain > 0 or not total > 0:
            raise MeasureError(f"noise run gave gain {gain} and output noise {total}")
        return total / gain * 1e3


def measure_blocks(run, header, netlist, temp=None, name="blocks"):
    """Block figures and model parameters from one ngspice run."""
    deck = os.path.join(run, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(block_deck(header, netlist, temp))
    spice = Spice(deck, run, os.path.join(run, f"{name}.log"))
    try:
        blocks = Blocks(spice, run)
        currents, points = blocks.sweep()
        noise_mv = blocks.noise(points[(OFFSET_CODE, model.TRIM_ZERO)])
    finally:
        spice.close()
    return parameters(currents, points, noise_mv)


def parameters(currents, points, noise_mv):
    """Model parameters from the DAC currents and the balance points."""
    zero, bits, loss = model.dac_elements(currents)

    def drop_mv(code, c=model.TRIM_ZERO):
        return code * LSB_MV + points[(code, c)]["extra_mv"]

    low, high = GAIN_CODES
    rs_kohm = ((drop_mv(high) - drop_mv(low))
               / (points[(high, model.TRIM_ZERO)]["sink_ua"] - points[(low, model.TRIM_ZERO)]["sink_ua"]))
    centre = points[(OFFSET_CODE, model.TRIM_ZERO)]
    offset_mv = rs_kohm * centre["sink_ua"] - drop_mv(OFFSET_CODE)
    shifts = {c: drop_mv(OFFSET_CODE, c) - drop_mv(OFFSET_CODE) for c in TRIM_CODES}
    trim_mv = tuple(shifts[model.TRIM_ZERO + (1 << k)] for k in range(4)) + (-shifts[0],)
    p = model.Parameters(zero_ua=zero, bit_ua=bits, sink_loss_per_ua=loss, rs_kohm=rs_kohm, offset_mv=offset_mv,
                         gain=centre["gain"], trim_mv=trim_mv, noise_mv=noise_mv,
                         tap_low_ua=centre["tap_low_ua"])
    figures = {
        "full_scale_ua": currents[model.TOP_CODE],
        "sum_of_bits_error_lsb": (zero + sum(bits) - currents[model.TOP_CODE]) / (sum(bits) / model.TOP_CODE),
        "sink_loss_ppm_per_ua": loss * 1e6,
        "rs_kohm": rs_kohm,
        "frontend_gain": p.gain,
        "frontend_offset_mv": offset_mv,
        "trim_step_mv": sum(trim_mv) / 31,
        "input_noise_lsb_rms": noise_mv / LSB_MV,
        "tap_low_ua": p.tap_low_ua,
    }
    for k in range(model.BITS):
        figures[f"bit{k}_ua"] = bits[k]
    for k in range(model.TRIM_BITS):
        figures[f"trim{k}_mv"] = trim_mv[k]
    return p, figures


def trimmed_share(p, offsets_mv, trials, repeats, seed):
    """Share of trimmed readings at 10 mV within 2 LSB, in percent, with noise."""
    random_source = random.Random(seed)
    within = total = 0
    for offset_mv in offsets_mv:
        converter = model.Converter(p.with_offset(offset_mv), random_source)
        for _ in range(trials):
            host = trim.Host(converter, trim.START_CODE, repeats, repeats)
            total += 1
            # A trim that stops gives no reading, so it counts as a miss.
            try:
                result = host.trim_and_read(CHECK_MV)
            except trim.TrimError:
                continue
            within += abs(result["error_lsb"]) <= 2
    return 100.0 * within / total


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    run = os.environ["SIGNOFF_DIR"]
    try:
        p, figures = measure_blocks(run, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        transitions = model.transitions_mv(p)
        dnl, inl = model.linearity_lsb(transitions)
    except (SpiceError, MeasureError, model.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
    print_figures(figures)

    # DATASHEET FILES
    model.write_transitions(os.path.join(run, "transitions.csv"), transitions)
    model.write_parameters(os.path.join(run, "parameters.json"), p)

    # LINEARITY
    figures = {"mid_dnl_lsb": dnl[254], "signed_dnl_lsb": model.largest(dnl),
               "signed_inl_lsb": model.largest(inl)}
    figures["dnl_lsb"] = abs(figures["signed_dnl_lsb"])
    figures["inl_lsb"] = abs(figures["signed_inl_lsb"])

    # HOST TRIM
    draws = random.Random(SEED)
    offsets = [draws.gauss(OFFSET_MEAN_MV, OFFSET_SIGMA_MV) for _ in range(OFFSET_SAMPLES)]
    offsets += EDGE_OFFSETS_MV
    figures["trim_within_2lsb_pct"] = trimmed_share(p, offsets, TRIALS, DATASHEET_REPEATS, SEED)
    figures["single_within_2lsb_pct"] = trimmed_share(p, offsets, TRIALS, 1, SEED)
    print_figures(figures)


if __name__ == "__main__":
    main()
