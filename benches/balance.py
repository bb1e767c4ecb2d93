import os
import sys

sys.path.insert(0, os.getcwd())

from gemrail import comparator, frame, trim
from gemrail.measure import LSB_MV, MeasureError, read_columns
from gemrail.session import Spice, SpiceError, static_deck

ROOT = os.getcwd()
RUN = os.environ["SIGNOFF_DIR"]
TRIM_CODE = 16
CODES = (trim.LOW_CODE, trim.HIGH_CODE)

# SWEEP
# 20 uV steps over 1.2 mV either side of the ideal drop, where the preamp output is near linear
SWEEP_MV, SWEEP_STEP_MV = 1.2, 0.02


def deck_text():
    return static_deck("gemrail balance: preamp balance drop at the two trim codes, untrimmed, latch in reset",
                       os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], ROOT,
                       frame.rail_amps(CODES[0] * LSB_MV), 0, TRIM_CODE, "vlatch llatch 0 0")


def balance_mv(spice, code, vdd):
    for bit in range(8, -1, -1):
        spice.alter(f"vd{bit}", vdd if code >> bit & 1 else 0.0)
    centre = code * LSB_MV
    step = frame.rail_amps(SWEEP_STEP_MV)
    low, high = frame.rail_amps(centre - SWEEP_MV), frame.rail_amps(centre + SWEEP_MV)
    spice.command("destroy all")
    spice.command(f"dc vrail_set {low:.6e} {high + step / 2:.6e} {step:.6e}")
    spice.command("let preamp = v(xdut.prep) - v(xdut.pren)")
    spice.command(f"wrdata sweep_{code}.dat preamp")
    amps, (preamp,) = read_columns(os.path.join(RUN, f"sweep_{code}.dat"), 1)
    drops_mv = [a * frame.STRAP_OHM * 1e3 for a in amps]
    return comparator.balance_mv(drops_mv, preamp)


deck = os.path.join(RUN, "balance.sp")
with open(deck, "w") as handle:
    handle.write(deck_text())

vdd = float(os.environ["SIGNOFF_VDD"])
spice = Spice(deck, RUN, os.path.join(RUN, "ngspice.log"))
try:
    low, high = (balance_mv(spice, code, vdd) for code in CODES)
except (SpiceError, MeasureError) as error:
    print(f"balance: {error}", file=sys.stderr)
    sys.exit(1)
finally:
    spice.close()

ideal_span = (CODES[1] - CODES[0]) * LSB_MV
print(f"balance_{CODES[0]}_mv = {low:.5f}")
print(f"balance_{CODES[1]}_mv = {high:.5f}")
print(f"balance_span_error_pct = {((high - low) / ideal_span - 1) * 100:.4f}")
