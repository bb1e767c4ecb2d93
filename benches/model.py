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

# DAC states of the code sweep: code 0, each bit alone, full scale, then the balance codes
SEQUENCE = [0] + [1 << k for k in range(model.BITS)] + [model.TOP_CODE, 448, 64]
POINTS_PER_STATE = 4

# Balance sweeps: DAC code and trim code. The trim pins move one at a time from c = 16.
GAIN_CODES = (64, 448)
OFFSET_CODE = 256
TRIM_CODES = (17, 18, 20, 24, 0)
WINDOW_MV, SWEEP_STEP_MV = 2.0, 0.1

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


def pwl_points(states, bit):
    """PWL table of one DAC bit over the sweep index, ramped over the middle of each step."""
    points = []
    for index, code in enumerate(states):
        level = code >> bit & 1
        points += [index - 0.2, level, index + 0.2, level]
    points[0] = -1.0
    points[-2] = len(states) + 1.0
    return ", ".join(f"{x:g}" for x in points)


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
        "* The tap drop follows the code, so the front end stays near balance, and vdrop adds the",
        "* input of the balance sweeps.",
        "vsupply vdd 0 {vdd}",
        "vtaph taph 0 {vdd-2m}",
        f"bfollow taph drop v = {LSB_MV * 1e-3:.7g} * ({code_sum}) / {{vdd}}",
        "vdrop drop tapl dc 0 ac 1",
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
    ]
    for name in TRIM_NAMES:
        level = "{vdd}" if (model.TRIM_ZERO >> int(name[1:])) & 1 else "0"
        lines += [f"v{name} pin_{name} 0 {level}", f"x{name} {name} pin_{name} vdd 0 sg13g2_buf_1"]
    lines += ["", "* DAC CODE", "* The index steps through SEQUENCE, and every bit that changes ramps",
              "* over the middle of the step, so no point needs gmin stepping.", "vindex index 0 0"]
    for name in BIT_NAMES:
        bit = int(name[1:])
        lines += [f"bpin_{name} pin_{name} 0 v = {{vdd}} * pwl(v(index), {pwl_points(SEQUENCE, bit)})",
                  f"x{name} {name} pin_{name} vdd 0 sg13g2_buf_1"]
    lines += ["", ".end", ""]
    return "\n".join(lines)


class Blocks:
    """One ngspice process on the block deck, so every figure comes from one mismatch draw."""

    def __init__(self, spice, run, vdd):
        self.spice = spice
        self.run = run
        self.vdd = vdd
        self.figures = {}

    def dac_sweep(self):
        last = len(SEQUENCE) - 1
        self.spice.command(f"dc vindex 0 {last} {1 / POINTS_PER_STATE:g}")
        self.spice.command("wrdata dac_sweep.dat i(vout) i(vdump)")
        index, (sink, dump) = read_columns(os.path.join(self.run, "dac_sweep.dat"), 2)
        if len(index) != last * POINTS_PER_STATE + 1:
            raise MeasureError(f"code sweep has {len(index)} points")
        settled = {}
        for state, code in enumerate(SEQUENCE):
            point = state * POINTS_PER_STATE
            if abs(index[point] - state) > 1e-9:
                raise MeasureError(f"code sweep point {point} at index {index[point]}")
            settled[code] = sink[point] * 1e6
        return settled

    def set_code(self, code):
        self.spice.command(f"alter vindex dc={SEQUENCE.index(code)}")

    def set_trim(self, c):
        for name in TRIM_NAMES:
            level = self.vdd if (c >> int(name[1:])) & 1 else 0.0
            self.spice.alter(f"v{name}", level)

    def balance(self, code, c):
        """Extra drop beyond the code's own at which the comparator input balances, in mV."""
        self.set_code(code)
        self.set_trim(c)
        centre = (c - model.TRIM_ZERO) * trim.STEP_MV
        low, high = centre - WINDOW_MV, centre + WINDOW_MV
        self.spice.command(f"dc vdrop {low:.4f}m {high:.4f}m {SWEEP_STEP_MV:g}m")
        self.spice.command("let comparator = v(prep) - v(pren)")
        self.spice.command("let frontend = v(outp) - v(outn)")
        self.spice.command(f"wrdata balance_{code}_{c}.dat comparator frontend i(vout) i(vdrop)")
        path = os.path.join(self.run, f"balance_{code}_{c}.dat")
        drops, (comparator, frontend, sink, tap) = read_columns(path, 4)
        drops_mv = [x * 1e3 for x in drops]
        extra_mv, _ = model.balance_point(drops_mv, [x * 1e3 for x in comparator])
        _, frontend_gain = model.balance_point(drops_mv, [x * 1e3 for x in frontend])
        nearest = min(range(len(drops_mv)), key=lambda i: abs(drops_mv[i] - extra_mv))
        return {"extra_mv": extra_mv, "sink_ua": sink[nearest] * 1e6, "gain": frontend_gain,
                "tap_low_ua": abs(tap[nearest]) * 1e6}

    def scalar(self, name):
        output = self.spice.command(f"print {name}")
        match = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", output, re.MULTILINE)
        if not match:
            raise MeasureError(f"no value for {name}: {output.strip()}")
        return float(match.group(1))

    def noise(self, extra_mv):
        """Input-referred rms noise at balance, as the noise bench integrates it."""
        self.spice.command(f"alter vdrop dc={extra_mv * 1e-3:.6e}")
        self.spice.command("ac lin 1 1k 1k")
        self.spice.command("let gain_lf = mag(v(prep) - v(pren))")
        gain = self.scalar("gain_lf")
        self.spice.command("noise v(prep,pren) vdrop dec 10 0.1 1g 1")
        total = self.scalar("onoise_total")
        if not gain > 0 or not total > 0:
            raise MeasureError(f"noise run gave gain {gain} and output noise {total}")
        return total / gain * 1e3


def measure_blocks(run, header, netlist, vdd, temp=None, name="blocks"):
    """Block figures and model parameters from one ngspice run."""
    deck = os.path.join(run, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(block_deck(header, netlist, temp))
    spice = Spice(deck, run, os.path.join(run, f"{name}.log"))
    try:
        blocks = Blocks(spice, run, vdd)
        currents = blocks.dac_sweep()
        points = {(code, model.TRIM_ZERO): blocks.balance(code, model.TRIM_ZERO)
                  for code in (*GAIN_CODES, OFFSET_CODE)}
        for c in TRIM_CODES:
            points[(OFFSET_CODE, c)] = blocks.balance(OFFSET_CODE, c)
        centre = points[(OFFSET_CODE, model.TRIM_ZERO)]
        noise_mv = blocks.noise(centre["extra_mv"])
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
            result = host.trim_and_read(CHECK_MV)
            within += abs(result["error_lsb"]) <= 2
            total += 1
    return 100.0 * within / total


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    run = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        p, figures = measure_blocks(run, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd)
        dnl, inl = model.linearity_lsb(model.transitions_mv(p))
    except (SpiceError, MeasureError, model.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
    print_figures(figures)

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
