import os
import re
import sys

sys.path.insert(0, os.getcwd())

from gemrail import frame, measure
from gemrail.session import SpiceError, batch_failures, kit_cells, run_batch, whole_deck

INPUT_MV = 10.00
CONVERSIONS = 1
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
STOPPED = re.compile(r"timestep too small; time = ([-+0-9.eE]+)", re.IGNORECASE)
OUTPUTS = ("dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 t4 t3 t2 t1 t0 latch "
           "code8 code7 code6 code5 code4 code3 code2 code1 code0 done").split()

# Averages run over whole conversions, from the edge that starts conversion 0.
START_S = frame.START_S
STOP_S = frame.end_of(CONVERSIONS - 1)
END_S = STOP_S + frame.READ_DELAY_S

# The logic run sees the clock, reset and CMP edges of the analog run, redrawn as PWL sources with
# a vertex in the middle of each ramp. Each vertex is a breakpoint, after which ngspice restarts at
# a tenth of the gap, so no step spans the switching of the clock buffer and the flip-flops. A step
# that does can end its 100 Newton iterations in NaN with the kit's PSP models, every retry at a
# smaller step starts from that NaN, and the run stops with "timestep too small". Two pieces a
# ramp cut the CPU time by a third against ten (the first 2.5 us at tt, 134 s against 214 s), and
# the logic power at tt reads 8.66 uW against 8.30 uW, a spread that the run's reltol allows.
RAMP_PIECES = 2

# The logic run takes reltol=1e-3 in place of the 1e-4 that the analog blocks need. It cuts the
# run from 21 to 15 minutes and reads 0.3 uW more.
LOGIC_OPTIONS = ".options reltol=1e-3"

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?$", re.IGNORECASE)


def spice_number(text, vdd):
    """Value of a SPICE number with an optional scale suffix, or of {vdd}."""
    if text.lower() == "{vdd}":
        return vdd
    match = NUMBER.match(text)
    if not match:
        raise measure.MeasureError(f"'{text}' is no number")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def shared_stimuli(text, vdd, end_s):
    """Clock and reset of the shared supply deck as PWL points up to END_S."""
    clock = re.search(r"^vclk\s+clk_src\s+0\s+pulse\(([^)]*)\)", text, re.MULTILINE | re.IGNORECASE)
    reset = re.search(r"^vrst\s+rst_n\s+0\s+pwl\(([^)]*)\)", text, re.MULTILINE | re.IGNORECASE)
    if not clock or not reset:
        raise measure.MeasureError("no clock or reset source in the supply deck")
    fields = [spice_number(field, vdd) for field in clock.group(1).split()]
    if len(fields) != 7:
        raise measure.MeasureError(f"clock pulse with {len(fields)} fields, expected 7")
    low, high, delay, rise, fall, width, period = fields
    if min(rise, fall) <= 0 or rise + width + fall >= period:
        raise measure.MeasureError("clock edges do not fit in its period")
    clock_points = [(0.0, low)]
    for cycle in range(int((end_s - delay) // period) + 1):
        start = delay + cycle * period
        clock_points += [(start, low), (start + rise, high), (start + rise + width, high),
                         (start + rise + width + fall, low)]
    values = [spice_number(field, vdd) for field in reset.group(1).split()]
    if len(values) % 2:
        raise measure.MeasureError("reset PWL with an odd count of values")
    reset_points = list(zip(values[0::2], values[1::2]))
    return clock_points, reset_points


def split_ramps(points, pieces):
    """PWL points with every ramp cut into PIECES equal segments."""
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise measure.MeasureError("PWL time does not increase")
    split = points[:1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v1 != v0:
            split += [(t0 + (t1 - t0) * i / pieces, v0 + (v1 - v0) * i / pieces) for i in range(1, pieces)]
        split.append((t1, v1))
    return split


def pwl(points, per_line=8):
    pairs = [f"{t:.9e} {v:.6g}" for t, v in points]
    lines = [" ".join(pairs[i:i + per_line]) for i in range(0, len(pairs), per_line)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def average_lines(expression):
    return "\n".join([
        f"let drawn_w = {expression}",
        f"meas tran average_w avg drawn_w from={START_S:.6e} to={STOP_S:.6e}",
        "let power_uw = average_w * 1e6",
        "print power_uw",
    ])


def stop_time(output):
    """Time at which ngspice gave up with "timestep too small", or None."""
    match = STOPPED.search(output)
    return float(match.group(1)) if match else None


def logic_codes(time, done, bits, vdd, settle_s=30e-9):
    """Code registered at each rising edge of DONE, from the code bits (bit 0 first)."""
    if not bits:
        raise measure.MeasureError("no code bits")
    results = []
    for edge in measure.rising_edges(time, done, vdd / 2):
        code = 0
        for bit, column in enumerate(bits):
            level = measure.value_after(time, column, edge + settle_s)
            if 0.1 * vdd < level < 0.9 * vdd:
                raise measure.MeasureError(f"bit {bit} at {level:.3f} V at {edge:.4g} s is no logic level")
            code |= (level > vdd / 2) << bit
        results.append((edge, code))
    return results


def run(folder, name, text):
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    try:
        output, status = run_batch(deck, folder, os.path.join(folder, f"{name}.log"))
        failures = batch_failures(output)
    except SpiceError as error:
        raise SystemExit(f"power: {name} run: {error}")
    stopped = stop_time(output)
    if stopped is not None:
        raise SystemExit(f"power: {name} run stopped at {stopped * 1e6:.4f} us with timestep too small")
    if status != 0 or failures:
        raise SystemExit(f"power: {name} run failed: {failures[:1] or status}")
    figures = dict(match.groups() for match in map(FIGURE.match, output.splitlines()) if match)
    if "power_uw" not in figures:
        raise SystemExit(f"power: {name} run printed no power")
    return float(figures["power_uw"])


def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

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
    try:
        analog_text = whole_deck("gemrail power: analog with the logic in d_cosim", header, netlist, root, folder, analog_body)
    except SpiceError as error:
        raise SystemExit(f"power: {error}")
    analog_uw = run(folder, "analog", analog_text)

    try:
        time, (code, done) = measure.read_columns(os.path.join(folder, "code.dat"), 2)
        results = measure.conversions(time, done, code, vdd / 2)
        time, (level,) = measure.read_columns(os.path.join(folder, "cmp.dat"), 1)
        pattern = measure.logic_edges(time, level, vdd / 2, vdd)
    except measure.MeasureError as error:
        raise SystemExit(f"power: {error}")
    if len(results) != CONVERSIONS:
        raise SystemExit(f"power: {len(results)} conversions, expected {CONVERSIONS}")

    # LOGIC AS KIT CELLS, SAME CLOCK AND DECISIONS
    # The recorded CMP reaches the logic through a kit buffer on a supply of its own, because the
    # latch's output buffer is already counted in the analog run. So are the buffers that drive
    # the DAC, trim and latch inputs, so the logic outputs carry only an estimated wire load here.
    # The clock reaches the flip-flops through a kit buffer on the logic supply.
    supply = open(os.path.join(root, "benches/supply.inc")).read()
    try:
        clock, reset = shared_stimuli(supply, vdd, END_S)
    except measure.MeasureError as error:
        raise SystemExit(f"power: {error}")
    supply = "\n".join(line for line in supply.splitlines() if not re.match(r"(vclk|vrst)\s", line, re.IGNORECASE))
    bits = " ".join(f"v(code{bit})" for bit in range(9))
    logic_text = "\n".join([
        "gemrail power: logic as kit cells, clock and decisions of the analog run",
        f".include {header}",
        f".include {kit_cells()}",
        f".include {os.path.join(root, 'build/synth/gr_sar.spice')}",
        supply,
        f"vclk clk_src 0 {pwl(split_ramps(clock, RAMP_PIECES))}",
        f"vrst rst_n 0 {pwl(split_ramps(reset, RAMP_PIECES))}",
        LOGIC_OPTIONS,
        "xclock clk_ff clk vdd_ip 0 sg13g2_buf_4",
        frame.pin_sources(16),
        f"vcmp cmp_set 0 {pwl(split_ramps(pattern, RAMP_PIECES))}",
        "vcmp_supply vdd_cmp 0 {vdd}",
        "xcmp cmp cmp_set vdd_cmp 0 sg13g2_buf_1",
        f"xlogic clk_ff rst_n cmp tin4 tin3 tin2 tin1 tin0 {' '.join(OUTPUTS)} vdd_ip 0 gr_sar_cells",
        "\n".join(f"c{net} {net} 0 5f" for net in OUTPUTS),
        ".control",
        "set num_threads=1",
        f"save v(vdd) i(vip) v(done) {bits}",
        f"tran 1n {END_S:.6e} 0 10n",
        f"wrdata logic_code.dat v(done) {bits}",
        average_lines("v(vdd)*i(vip)"),
        ".endc",
        ".end",
        "",
    ])
    logic_uw = run(folder, "logic", logic_text)

    # The kit cells must reach the codes of the analog run, or the two runs are not one conversion.
    try:
        time, (done, *columns) = measure.read_columns(os.path.join(folder, "logic_code.dat"), 10)
        logic_results = logic_codes(time, done, columns, vdd)
    except measure.MeasureError as error:
        raise SystemExit(f"power: {error}")
    if [value for _, value in logic_results] != [value for _, value in results]:
        raise SystemExit(f"power: the kit cells gave {logic_results}, the analog run {results}")

    for number, (_, value) in enumerate(results):
        print(f"code_{number} = {value}")
    print(f"analog_uw = {analog_uw:.2f}")
    print(f"logic_uw = {logic_uw:.2f}")
    print(f"total_uw = {analog_uw + logic_uw:.2f}")


if __name__ == "__main__":
    main()
