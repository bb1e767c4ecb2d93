import os
import sys

sys.path.insert(0, os.getcwd())

from gemrail import comparator, frame
from gemrail.measure import CLOCK_NS, MeasureError, read_columns
from gemrail.session import Spice, SpiceError, static_deck

ROOT = os.getcwd()
RUN = os.environ["SIGNOFF_DIR"]
VDD = float(os.environ["SIGNOFF_VDD"])
TRIM_CODE = 16

# SEARCH
# The sweep finds where the preamp output balances with the latch in reset, and the latch then
# decides from that point on. Four halvings of a 0.16 mV window leave 10 uV, a quarter of an LSB.
SWEEP_MV, SWEEP_STEP_MV = 6.0, 0.1
HALF_WINDOW_MV, WIDENINGS, HALVINGS = 0.08, 5, 4

# DECISION
# LATCH rises through its kit buffer at 10 ns and CMP is read 125 ns later, one clock, when the
# logic registers it.
LATCH_RISE_S = 10e-9
READ_S = LATCH_RISE_S + CLOCK_NS * 1e-9


def deck_text():
    latch = f"vlatch llatch 0 pwl(0 0 {LATCH_RISE_S - 0.5e-9:.4e} 0 {LATCH_RISE_S + 0.5e-9:.4e} {{vdd}})"
    return static_deck("gemrail offset: trial at code 256, untrimmed, on the whole analog chain",
                       os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], ROOT,
                       frame.rail_amps(comparator.TRIAL_MV), comparator.TRIAL_CODE, TRIM_CODE, latch)


class Trial:
    """One ngspice process on the offset deck."""

    def __init__(self, spice):
        self.spice = spice
        self.decisions = []

    def preamp_balance_mv(self):
        low = comparator.TRIAL_MV - SWEEP_MV
        high = comparator.TRIAL_MV + SWEEP_MV
        step = frame.rail_amps(SWEEP_STEP_MV)
        self.spice.command(f"dc vrail_set {frame.rail_amps(low):.6e} {frame.rail_amps(high) + step / 2:.6e} {step:.6e}")
        self.spice.command("let preamp = v(xdut.prep) - v(xdut.pren)")
        self.spice.command("wrdata sweep.dat preamp")
        amps, (preamp,) = read_columns(os.path.join(RUN, "sweep.dat"), 1)
        drops_mv = [a * frame.STRAP_OHM * 1e3 for a in amps]
        return comparator.balance_mv(drops_mv, preamp)

    def decide(self, drop_mv):
        """CMP after one latch decision from rest at DROP_MV."""
        self.spice.alter("vrail_set", frame.rail_amps(drop_mv))
        self.spice.command("destroy all")
        self.spice.command(f"tran 0.5n {READ_S:.4e} 0 10n")
        high = self.spice.value("v(cmp)") > VDD / 2
        self.decisions.append((drop_mv, high))
        return high


deck = os.path.join(RUN, "offset.sp")
with open(deck, "w") as handle:
    handle.write(deck_text())

spice = Spice(deck, RUN, os.path.join(RUN, "ngspice.log"))
try:
    trial = Trial(spice)
    balance = trial.preamp_balance_mv()
    flip = comparator.flip_mv(trial.decide, balance, HALF_WINDOW_MV, WIDENINGS, HALVINGS)
except (SpiceError, MeasureError) as error:
    print(f"offset: {error}", file=sys.stderr)
    sys.exit(1)
finally:
    spice.close()

for drop_mv, high in trial.decisions:
    print(f"decision at {drop_mv:.4f} mV: CMP {'high' if high else 'low'}")
print(f"preamp_balance_mv = {balance:.4f}")
print(f"flip_mv = {flip:.4f}")
print(f"offset_mv = {comparator.offset_mv(flip):.4f}")
