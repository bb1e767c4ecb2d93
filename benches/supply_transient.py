import os
import subprocess
import sys
import time

sys.path.insert(0, os.getcwd())

from gemrail import frame, measure, model
from gemrail.session import SpiceError, batch_failures, check_logic, whole_deck

ROOT = os.getcwd()
RUN = os.environ["SIGNOFF_DIR"]
VDD = float(os.environ["SIGNOFF_VDD"])
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]

# CASES
# Each run converts at 10.00 and then 17.50 mV, the input stepping just after the first result.
# The ripple sits on the supply source, so the strap and the IP move alike while the clock,
# reset, reference and trim pins stay clean. At 1.4 MHz the ripple repeats every conversion.
INPUTS_MV = [10.00, 17.50]
RIPPLE_V = 20e-3
RIPPLES_HZ = {"clean": None, "ripple_1m37": 1.37e6, "ripple_1m4": 1.4e6}
SUPPLY_LINE = "vsup vdd 0 {vdd}"


def deck(name, ripple_hz):
    folder = os.path.join(RUN, name)
    os.makedirs(folder, exist_ok=True)
    body = "\n".join([
        f"vrail_set rail_set 0 pwl({frame.held_pwl([frame.rail_amps(mv) for mv in INPUTS_MV])})",
        frame.pin_sources(model.TRIM_ZERO),
        ".control",
        "set num_threads=1",
        "save v(code) v(done)",
        f"tran 1n {frame.end_of(len(INPUTS_MV) - 1) + frame.READ_DELAY_S:.6e} 0 10n",
        "wrdata conversions.dat v(code) v(done)",
        ".endc",
    ])
    text = whole_deck(f"gemrail supply transient: {name}", HEADER, NETLIST, ROOT, folder, body)
    if text.count(SUPPLY_LINE) != 1:
        raise SpiceError(f"the frame holds {text.count(SUPPLY_LINE)} lines '{SUPPLY_LINE}', expected 1")
    if ripple_hz is not None:
        text = text.replace(SUPPLY_LINE, f"vsup vdd 0 dc {{vdd}} sin({{vdd}} {RIPPLE_V} {ripple_hz:.6e} 0 0 0)")
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return folder, path


def wait(started):
    """Wait for every run, and stop them all at the first that cannot load the logic.

    A logic that fails to load can leave ngspice stalled after the operating point, so each log
    is read while the runs go on."""
    running = dict(started)
    while running:
        for name, (folder, process, log) in list(running.items()):
            check_logic(open(os.path.join(folder, "run.log")).read())
            if process.poll() is not None:
                log.close()
                del running[name]
        time.sleep(1)


def codes(folder, process):
    """Codes of one finished run, in conversion order."""
    output = open(os.path.join(folder, "run.log")).read()
    failures = batch_failures(output)
    if process.returncode != 0 or failures:
        raise SpiceError(f"{folder}: run failed: {failures[:1] or process.returncode}")
    scale, (code, done) = measure.read_columns(os.path.join(folder, "conversions.dat"), 2)
    results = measure.conversions(scale, done, code, VDD / 2)
    if len(results) != len(INPUTS_MV):
        raise measure.MeasureError(f"{folder}: {len(results)} conversions, expected {len(INPUTS_MV)}")
    return [value for _, value in results]


# RUNS
# Every case runs at once as its own ngspice process on one thread.
started = {}
try:
    for name, ripple_hz in RIPPLES_HZ.items():
        folder, path = deck(name, ripple_hz)
        log = open(os.path.join(folder, "run.log"), "w")
        started[name] = (folder, subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", path], cwd=folder, text=True,
                                                  stdout=log, stderr=subprocess.STDOUT), log)
    wait(started)
    results = {name: codes(folder, process) for name, (folder, process, _) in started.items()}
except (SpiceError, measure.MeasureError, OSError) as error:
    for _, process, _ in started.values():
        if process.poll() is None:
            process.kill()
    print(f"supply_transient: {error}", file=sys.stderr)
    sys.exit(1)

for name, values in results.items():
    for number, value in enumerate(values):
        print(f"{name}_code_{number} = {value}")
clean = results["clean"]
shifts = [abs(value - reference) for name, values in results.items() if name != "clean"
          for value, reference in zip(values, clean)]
print(f"code_shift_lsb = {max(shifts)}")
