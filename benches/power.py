import os
import re
import subprocess
import sys

sys.path.insert(0, os.getcwd())

from gemrail import frame, measure
from gemrail.session import whole_deck

ROOT = os.getcwd()
RUN = os.environ["SIGNOFF_DIR"]
VDD = float(os.environ["SIGNOFF_VDD"])
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
KIT_CELLS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
INPUT_MV = 10.00
CONVERSIONS = 1
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURE = re.compile(r"timestep too small|^\s*error|simulation interrupted|failed", re.IGNORECASE)

# Averages run over whole conversions, from the edge that starts conversion 0.
START_S = frame.START_S
STOP_S = frame.end_of(CONVERSIONS - 1)
END_S = STOP_S + frame.READ_DELAY_S


def average_lines(expression):
    return "\n".join([
        f"let drawn_w = {expression}",
        f"meas tran average_w avg drawn_w from={START_S:.6e} to={STOP_S:.6e}",
        "let power_uw = average_w * 1e6",
        "print power_uw",
    ])


def run(name, text):
    deck = os.path.join(RUN, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=RUN, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(RUN, f"{name}.log"), "w") as handle:
        handle.write(output)
    failures = [line.strip() for line in output.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or failures:
        raise SystemExit(f"power: {name} run failed: {failures[:1] or result.returncode}")
    figures = dict(match.groups() for match in map(FIGURE.match, output.splitlines()) if match)
    if "power_uw" not in figures:
        raise SystemExit(f"power: {name} run printed no power")
    return float(figures["power_uw"])


def cmp_edges(path):
    time, (level,) = measure.read_columns(path, 1)
    return measure.logic_edges(time, level, VDD / 2, VDD)


# ANALOG, LOGIC IN d_cosim
analog_body = "\n".join([
    f"vrail_set rail_set 0 dc {frame.rail_amps(INPUT_MV)}",
    frame.pin_sources(16),
    ".control",
    "set num_threads=1",
    "save v(vdd) i(vip) v(taph) v(tapl) i(vtaph) i(vtapl) v(cmp) v(code) v(done)",
    f"tran 1n {END_S:.6e} 0 10n",
    "wrdata cmp.dat v(cmp)",
    "wrdata code.dat v(code) v(done)",
    average_lines("v(vdd)*i(vip)+v(taph)*i(vtaph)+v(tapl)*i(vtapl)"),
    ".endc",
])
analog_uw = run("analog", whole_deck("gemrail power: analog with the logic in d_cosim",
                                     HEADER, NETLIST, ROOT, analog_body))

try:
    time, (code, done) = measure.read_columns(os.path.join(RUN, "code.dat"), 2)
    results = measure.conversions(time, done, code, VDD / 2)
    pattern = cmp_edges(os.path.join(RUN, "cmp.dat"))
except measure.MeasureError as error:
    raise SystemExit(f"power: {error}")
if len(results) != CONVERSIONS:
    raise SystemExit(f"power: {len(results)} conversions, expected {CONVERSIONS}")

# LOGIC AS KIT CELLS, SAME CLOCK AND DECISIONS
# The recorded CMP reaches the logic through a kit buffer on a supply of its own, because the
# latch's output buffer is already counted in the analog run. So are the buffers that drive the
# DAC, trim and latch inputs, so the logic outputs carry only an estimated wire load here.
# The clock reaches the flip-flops through a kit buffer on the logic supply. The run takes
# trtol=1 and itl4=100 because with the default trtol ngspice stops with "timestep too small" on
# a clock edge within 2 us; with these settings it still stopped near 7.2 us at tt.
points = " ".join(f"{t:.6e} {v:.4g}" for t, v in pattern)
outputs = ("dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 t4 t3 t2 t1 t0 latch "
           "code8 code7 code6 code5 code4 code3 code2 code1 code0 done")
logic_text = "\n".join([
    "gemrail power: logic as kit cells, clock and decisions of the analog run",
    f".include {HEADER}",
    f".include {KIT_CELLS}",
    f".include {os.path.join(ROOT, 'build/synth/gr_sar.spice')}",
    open(os.path.join(ROOT, "benches/supply.inc")).read(),
    "xclock clk_ff clk vdd_ip 0 sg13g2_buf_4",
    ".options itl4=100 trtol=1",
    frame.pin_sources(16),
    f"vcmp cmp_set 0 pwl({points})",
    "vcmp_supply vdd_cmp 0 {vdd}",
    "xcmp cmp cmp_set vdd_cmp 0 sg13g2_buf_1",
    f"xlogic clk_ff rst_n cmp tin4 tin3 tin2 tin1 tin0 {outputs} vdd_ip 0 gr_sar_cells",
    "\n".join(f"c{net} {net} 0 5f" for net in outputs.split()),
    ".control",
    "set num_threads=1",
    "save v(vdd) i(vip) v(done) " + " ".join(f"v(code{bit})" for bit in range(9)),
    f"tran 1n {END_S:.6e} 0 10n",
    "wrdata logic_code.dat v(done) " + " ".join(f"v(code{bit})" for bit in range(9)),
    average_lines("v(vdd)*i(vip)"),
    ".endc",
    ".end",
    "",
])
logic_uw = run("logic", logic_text)

# The kit cells must reach the codes of the analog run, or the two runs are not one conversion.
try:
    time, (done, *bits) = measure.read_columns(os.path.join(RUN, "logic_code.dat"), 10)
    code = [sum(1 << bit for bit, column in enumerate(bits) if column[index] > VDD / 2)
            for index in range(len(time))]
    logic_results = measure.conversions(time, done, code, VDD / 2)
except measure.MeasureError as error:
    raise SystemExit(f"power: {error}")
if [value for _, value in logic_results] != [value for _, value in results]:
    raise SystemExit(f"power: the kit cells gave {logic_results}, the analog run {results}")

for number, (_, value) in enumerate(results):
    print(f"code_{number} = {value}")
print(f"analog_uw = {analog_uw:.2f}")
print(f"logic_uw = {logic_uw:.2f}")
print(f"total_uw = {analog_uw + logic_uw:.2f}")
