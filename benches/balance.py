import os
import sys

sys.path.insert(0, os.getcwd())

from gemrail import comparator, frame, trim
from gemrail.measure import LSB_MV, MeasureError, read_columns
from gemrail.session import Spice, SpiceError, clockless_frame

ROOT = os.getcwd()
RUN = os.environ["SIGNOFF_DIR"]
TRIM_CODE = 16
CODES = (trim.LOW_CODE, trim.HIGH_CODE)

# SWEEP
# 20 uV steps over 1.2 mV either side of the ideal drop, where the preamp output is near linear
SWEEP_MV, SWEEP_STEP_MV = 1.2, 0.02


def deck_text():
    lines = clockless_frame("gemrail balance: preamp balance drop at the two trim codes, untrimmed, latch in reset",
                            os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], ROOT) + [
        f"vrail_set rail_set 0 dc {frame.rail_amps(CODES[0] * LSB_MV)}",
        "",
        "* DAC CODE, TRIM PINS, LATCH",
        "* Kit buffers drive every digital input, as the logic does.",
    ]
    for bit in range(8, -1, -1):
        lines += [f"vd{bit} ld{bit} 0 0", f"xbd{bit} dac{bit} ld{bit} vdd_ip 0 sg13g2_buf_1"]
    for bit in range(4, -1, -1):
        level = "{vdd}" if TRIM_CODE >> bit & 1 else "0"
        lines += [f"vt{bit} lt{bit} 0 {level}", f"xbt{bit} t{bit} lt{bit} vdd_ip 0 sg13g2_buf_1"]
    lines += [
        "vlatch llatch 0 0",
        "xbl latch llatch vdd_ip 0 sg13g2_buf_1",
        "xbc cmp_buf cmp vdd_ip 0 sg13g2_buf_1",
        "xdut vdd_ip 0 taph tapl vref dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 t4 t3 t2 t1 t0 latch cmp gr_analog",
        ".end", "",
    ]
    return "\n".join(lines)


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
