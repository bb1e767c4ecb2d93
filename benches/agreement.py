import importlib.util
import os
import sys

sys.path.insert(0, os.getcwd())

from gemrail import frame, measure, model
from gemrail.session import SpiceError, batch_failures, run_batch, whole_deck

ROOT = os.getcwd()
RUN = os.environ["SIGNOFF_DIR"]
VDD = float(os.environ["SIGNOFF_VDD"])
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
INPUT_MV = 10.00

spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
blocks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(blocks)


def whole_conversion():
    """One untrimmed conversion of the whole circuit at the check input."""
    body = "\n".join([
        f"vrail_set rail_set 0 dc {frame.rail_amps(INPUT_MV)}",
        frame.pin_sources(model.TRIM_ZERO),
        ".control",
        "set num_threads=1",
        "save v(code) v(done)",
        f"tran 1n {frame.end_of(0) + frame.READ_DELAY_S:.6e} 0 10n",
        "wrdata whole.dat v(code) v(done)",
        ".endc",
    ])
    deck = os.path.join(RUN, "whole.sp")
    with open(deck, "w") as handle:
        handle.write(whole_deck("gemrail agreement: one conversion of the whole circuit", HEADER, NETLIST, ROOT, RUN, body))
    output, status = run_batch(deck, RUN, os.path.join(RUN, "whole.log"))
    failures = batch_failures(output)
    if status != 0 or failures:
        raise SpiceError(f"whole circuit run failed: {failures[:1] or status}")
    time, (code, done) = measure.read_columns(os.path.join(RUN, "whole.dat"), 2)
    results = measure.conversions(time, done, code, VDD / 2)
    if len(results) != 1:
        raise measure.MeasureError(f"{len(results)} conversions, expected 1")
    return results[0][1]


try:
    p, figures = blocks.measure_blocks(RUN, HEADER, NETLIST)
    transistor_code = whole_conversion()
except (SpiceError, measure.MeasureError, model.ModelError) as error:
    print(f"agreement: {error}", file=sys.stderr)
    sys.exit(1)

# ngspice devices make no noise in a transient, so the model converts without noise here.
model_code = model.Converter(p)(model.TRIM_ZERO, INPUT_MV)
blocks.print_figures(figures)
print(f"model_drop_mv = {model.input_drop_mv(INPUT_MV / frame.STRAP_OHM, p):.5f}")
print(f"transistor_code = {transistor_code}")
print(f"model_code = {model_code}")
print(f"signed_error_lsb = {model_code - transistor_code}")
print(f"error_lsb = {abs(model_code - transistor_code)}")
