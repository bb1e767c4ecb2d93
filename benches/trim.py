import os
import sys

sys.path.insert(0, os.getcwd())

from gemrail import frame, trim
from gemrail.session import Spice, SpiceError, whole_deck

ROOT = os.getcwd()
RUN = os.environ["SIGNOFF_DIR"]
VDD = float(os.environ["SIGNOFF_VDD"])
CHECK_MV = 10.00
STEP_S, MAX_STEP_S = 1e-9, 10e-9


class Converter:
    """The whole circuit in one running transient, one conversion a call."""

    def __init__(self, spice):
        self.spice = spice
        self.index = 0

    def __call__(self, pins, input_mv):
        for bit, level in zip(range(4, -1, -1), frame.pin_volts(pins, VDD)):
            self.spice.alter(f"vtin{bit}", level)
        self.spice.alter("vrail_set", frame.rail_amps(input_mv))
        end = frame.end_of(self.index) + frame.READ_DELAY_S
        self.spice.run_to(end, STEP_S, frame.end_of(40), MAX_STEP_S)
        self.index += 1
        return int(round(self.spice.value("v(code)")))


body = "\n".join([
    "* INPUT AND TRIM PINS, changed by the host between conversions",
    f"vrail_set rail_set 0 dc {frame.rail_amps(trim.TRIM_INPUT_MV)}",
    frame.pin_sources(trim.START_CODE),
    ".save v(code) v(done)",
])
deck = os.path.join(RUN, "trim.sp")
try:
    text = whole_deck("gemrail trim: host trim procedure on the whole circuit",
                      os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], ROOT, RUN, body)
except SpiceError as error:
    print(f"trim: {error}", file=sys.stderr)
    sys.exit(1)
with open(deck, "w") as handle:
    handle.write(text)

spice = Spice(deck, RUN, os.path.join(RUN, "ngspice.log"))
try:
    host = trim.Host(Converter(spice), trim.START_CODE)
    result = host.trim_and_read(CHECK_MV)
except SpiceError as error:
    print(f"trim: simulation failed: {error}", file=sys.stderr)
    sys.exit(1)
except trim.TrimError as error:
    print(f"trim: {error}", file=sys.stderr)
    sys.exit(1)
finally:
    spice.close()

for c, input_mv, code, use in host.log:
    print(f"conversion c={c} input={input_mv} mV code={code} {use}")
print(f"trim_code = {result['c']}")
print(f"code_low = {result['low']}")
print(f"code_high = {result['high']}")
print(f"code_10mv = {result['code']}")
print(f"signed_error_lsb = {result['error_lsb']:.3f}")
print(f"error_lsb = {abs(result['error_lsb']):.3f}")
