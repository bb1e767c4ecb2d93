import json
import math
from dataclasses import asdict, dataclass, replace

from .frame import STRAP_OHM
from .measure import LSB_MV

BITS = 9
TOP_CODE = (1 << BITS) - 1
TRIM_BITS = 5
TRIM_ZERO = 16


class ModelError(Exception):
    """Block figures that cannot make a model."""


@dataclass(frozen=True)
class Parameters:
    zero_ua: float          # DAC current at code 0
    bit_ua: tuple           # current each DAC bit adds alone, bit 0 first
    sink_loss_per_ua: float  # fall of the sink with its own current, as SH falls
    rs_kohm: float          # input per DAC current at balance
    offset_mv: float        # input-referred, trim at c = 16
    gain: float             # front-end output over its input at balance
    trim_mv: tuple          # balance shift of each trim pin alone, T0 first
    noise_mv: float         # input-referred rms noise of one decision
    tap_low_ua: float       # TAPL current, which also flows in the strap

    def __post_init__(self):
        numbers = [self.zero_ua, *self.bit_ua, self.sink_loss_per_ua, self.rs_kohm, self.offset_mv, self.gain,
                   *self.trim_mv, self.noise_mv, self.tap_low_ua]
        if len(self.bit_ua) != BITS or len(self.trim_mv) != TRIM_BITS:
            raise ModelError(f"{len(self.bit_ua)} DAC bits and {len(self.trim_mv)} trim pins")
        if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in numbers):
            raise ModelError(f"parameters that are no finite numbers: {self}")
        if self.rs_kohm <= 0 or self.gain <= 0 or self.noise_mv < 0:
            raise ModelError(f"Rs {self.rs_kohm} kohm, gain {self.gain}, noise {self.noise_mv} mV")

    def with_offset(self, offset_mv):
        return replace(self, offset_mv=offset_mv)


def ideal(noise_mv=0.0):
    """Parameters of a converter that reads exactly as the architecture states."""
    lsb_ua = LSB_MV
    return Parameters(zero_ua=0.0, bit_ua=tuple(lsb_ua * (1 << k) for k in range(BITS)), sink_loss_per_ua=0.0,
                      rs_kohm=1.0, offset_mv=0.0, gain=10.0,
                      trim_mv=tuple(0.32 * (1 << k) for k in range(TRIM_BITS)),
                      noise_mv=noise_mv, tap_low_ua=0.0)


# CONVERTER EQUATIONS
# Currents in uA, Rs in kohm, so their product is in mV.

def input_drop_mv(rail_ma, p):
    """Drop between the taps. The TAPL current returns through the strap and adds to it."""
    return STRAP_OHM * (rail_ma + p.tap_low_ua * 1e-3)


def dac_current_ua(code, p):
    """Sink at SH: the code-0 current and the current of each bit that is set.

    SH sits Rs x Idac below the tap, so every leg loses a little current as the total grows.
    The loss is taken as proportional to the total, which gives the closed form below.
    """
    total = p.zero_ua + sum(current for k, current in enumerate(p.bit_ua) if code >> k & 1)
    return total / (1 + p.sink_loss_per_ua * total)


def dac_elements(currents):
    """Code-0 current, bit currents and sink loss from CURRENTS, a map of code to measured uA.

    The map must hold code 0, each bit alone and full scale. Each bit alone is measured at its
    own SH, so the bits are first corrected to no loss, and the loss is the one that makes the
    bits add up to the measured full scale.
    """
    needed = [0, TOP_CODE] + [1 << k for k in range(BITS)]
    missing = [code for code in needed if code not in currents]
    if missing:
        raise ModelError(f"no DAC current for codes {missing}")
    if not all(math.isfinite(currents[code]) for code in needed):
        raise ModelError("a DAC current is no finite number")

    def elements(loss):
        lossless = {code: currents[code] / (1 - loss * currents[code]) for code in needed}
        zero = lossless[0]
        return zero, tuple(lossless[1 << k] - zero for k in range(BITS))

    def excess(loss):
        zero, bits = elements(loss)
        total = zero + sum(bits)
        return total / (1 + loss * total) - currents[TOP_CODE]

    low, high = -1e-2, 1e-2
    if (excess(low) > 0) == (excess(high) > 0):
        raise ModelError("the bit currents cannot add up to the measured full scale")
    for _ in range(60):
        middle = (low + high) / 2
        if (excess(middle) > 0) == (excess(low) > 0):
            low = middle
        else:
            high = middle
    loss = (low + high) / 2
    return (*elements(loss), loss)


def trim_shift_mv(c, p):
    """Input shift of trim code C against c = 16, from each pin that differs."""
    return sum(((c >> k & 1) - (TRIM_ZERO >> k & 1)) * shift for k, shift in enumerate(p.trim_mv))


def front_end_input_mv(drop_mv, code, c, p):
    """What the front end sees: drop and offset against the DAC and trim."""
    return drop_mv + p.offset_mv - p.rs_kohm * dac_current_ua(code, p) - trim_shift_mv(c, p)


def front_end_output_mv(drop_mv, code, c, p):
    return p.gain * front_end_input_mv(drop_mv, code, c, p)


def decision(output_mv, p, random=None):
    """CMP of one trial: high keeps the bit. The noise is drawn anew for every decision."""
    if random is not None and p.noise_mv > 0:
        output_mv += p.gain * random.gauss(0.0, p.noise_mv)
    return output_mv > 0


def sar_code(decide):
    """Search of one frame: MSB first, one trial a bit."""
    code = 0
    for k in range(BITS - 1, -1, -1):
        trial = code | 1 << k
        if decide(trial):
            code = trial
    return code


def conversion(drop_mv, c, p, random=None):
    return sar_code(lambda trial: decision(front_end_output_mv(drop_mv, trial, c, p), p, random))


class Converter:
    """The model as the host sees it: trim pins and an input of INPUT_MV on the strap."""

    def __init__(self, p, random=None):
        self.p = p
        self.random = random
        self.levels_mv = [p.rs_kohm * dac_current_ua(code, p) for code in range(TOP_CODE + 1)]

    def __call__(self, c, input_mv):
        p = self.p
        drop_mv = input_drop_mv(input_mv / STRAP_OHM, p)
        balance_mv = drop_mv + p.offset_mv - trim_shift_mv(c, p)
        return sar_code(lambda trial: decision(p.gain * (balance_mv - self.levels_mv[trial]), p, self.random))


# TRANSFER AND LINEARITY

def dac_level_mv(code, c, p):
    """Drop at which trial CODE balances."""
    return p.rs_kohm * dac_current_ua(code, p) + trim_shift_mv(c, p) - p.offset_mv


def transitions_mv(p, c=TRIM_ZERO):
    """Drop at which the noise-free code first reaches each of 1 to 511.

    The search only ever compares the drop with DAC levels, so the code can change only at a
    level. Each span between neighbouring levels is converted once at its middle. The search is
    monotonic in its input even when the DAC is not, so the first span at or above a code gives
    its transition.
    """
    levels = sorted(set(dac_level_mv(code, c, p) for code in range(TOP_CODE + 1)))
    bounds = [levels[0] - 1.0] + levels + [levels[-1] + 1.0]
    spans = [(low, conversion((low + high) / 2, c, p)) for low, high in zip(bounds, bounds[1:])]
    result = []
    for code in range(1, TOP_CODE + 1):
        result.append(next(low for low, reached in spans if reached >= code))
    return result


def linearity_lsb(transitions):
    """DNL and INL of each code from its transitions, endpoint definition.

    A two-point trim removes gain and offset along a straight line through measured points,
    never along a least-squares line, so a best-fit INL would hide part of the error left after
    trim. The LSB is the mean step between the first and last transitions, INL is the distance
    of each transition from the line through those two, and DNL is each step over the LSB less
    one. A missing code reads a DNL of -1.
    """
    if len(transitions) != TOP_CODE:
        raise ModelError(f"{len(transitions)} transitions, expected {TOP_CODE}")
    lsb = (transitions[-1] - transitions[0]) / (TOP_CODE - 1)
    if not lsb > 0:
        raise ModelError(f"transfer with a mean step of {lsb} mV")
    dnl = [(high - low) / lsb - 1 for low, high in zip(transitions, transitions[1:])]
    inl = [(level - transitions[0]) / lsb - k for k, level in enumerate(transitions)]
    return dnl, inl


def largest(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise ModelError("no values")
    return max(values, key=abs)


# BLOCK FIGURES

def balance_point(drops, outputs):
    """Input at which OUTPUTS cross zero, interpolated, and the slope there.

    The sweep must cross exactly once, rising, because the front end reads a higher drop as a
    more positive output.
    """
    if len(drops) != len(outputs) or len(drops) < 2:
        raise ModelError(f"{len(drops)} inputs for {len(outputs)} outputs")
    if not all(math.isfinite(x) for x in [*drops, *outputs]):
        raise ModelError("a sweep point is no finite number")
    if any(later <= earlier for earlier, later in zip(drops, drops[1:])):
        raise ModelError("sweep inputs do not rise")
    crossings = [i for i in range(1, len(drops)) if (outputs[i - 1] < 0) != (outputs[i] < 0)]
    if len(crossings) != 1:
        raise ModelError(f"the output crosses zero {len(crossings)} times in the sweep")
    i = crossings[0]
    slope = (outputs[i] - outputs[i - 1]) / (drops[i] - drops[i - 1])
    if slope <= 0:
        raise ModelError(f"the output falls through balance ({slope:.4g} per unit input)")
    return drops[i - 1] - outputs[i - 1] / slope, slope


def interpolate(xs, ys, x):
    """YS at X, on the straight line between the two points of XS that hold X."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise ModelError(f"{len(xs)} points for {len(ys)} values")
    if any(later <= earlier for earlier, later in zip(xs, xs[1:])):
        raise ModelError("interpolation points do not rise")
    if not xs[0] <= x <= xs[-1]:
        raise ModelError(f"{x:.6g} lies outside {xs[0]:.6g} to {xs[-1]:.6g}")
    i = next(i for i in range(1, len(xs)) if x <= xs[i])
    share = (x - xs[i - 1]) / (xs[i] - xs[i - 1])
    return ys[i - 1] + share * (ys[i] - ys[i - 1])


# DATASHEET FILES

def write_transitions(path, transitions):
    """Drop between the taps at which the noise-free code steps to each of 1 to 511, in mV."""
    if len(transitions) != TOP_CODE:
        raise ModelError(f"{len(transitions)} transitions, expected {TOP_CODE}")
    with open(path, "w") as handle:
        handle.write("code,transition_mv\n")
        for code, level in enumerate(transitions, 1):
            handle.write(f"{code},{level:.6f}\n")


def write_parameters(path, p):
    with open(path, "w") as handle:
        json.dump(asdict(p), handle, indent=2)
        handle.write("\n")
