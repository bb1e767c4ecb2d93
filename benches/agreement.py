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
# The first conversion is the one the locked row reads. The others sit away from the balance at
# code 256 and c = 16 that the model's offset is fitted to, so a gain or trim error in the model
# shows there.
CHECKS = ((INPUT_MV, model.TRIM_ZERO), (5.00, model.TRIM_ZERO), (15.00, model.TRIM_ZERO), (12.50, 31))

spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
blocks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(blocks)


def whole_conversions():
    """Untrimmed conversions of the whole circuit at CHECKS, in sequence in one transient."""
    inputs = [frame.rail_amps(input_mv) for input_mv, _ in CHECKS]
    body = "\n".join([
        f"vrail_set rail_set 0 pwl({frame.held_pwl(inputs)})",
        frame.pin_steps([c for _, c in CHECKS], VDD),
        ".control",
        "set num_threads=1",
        "save v(code) v(done)",
        f"tran 1n {frame.end_of(len(CHECKS) - 1) + frame.READ_DELAY_S:.6e} 0 10n",
        "wrdata whole.dat v(code) v(done)",
        ".endc",
    ])
    deck = os.path.join(RUN, "whole.sp")
    with open(deck, "w") as handle:
        handle.write(whole_deck("gemrail agreement: conversions of the whole circuit", HEADER, NETLIST, ROOT, RUN, body))
    output, status = run_batch(deck, RUN, os.path.join(RUN, "whole.log"))
    failures = batch_failures(output)
    if status != 0 or failures:
        raise SpiceError(f"whole circuit run failed: {failures[:1] or status}")
    time, (code, done) = measure.read_columns(os.path.join(RUN, "whole.dat"), 2)
    results = measure.conversions(time, done, code, VDD / 2)
    if len(results) != len(CHECKS):
        raise measure.MeasureError(f"{len(results)} conversions, expected {len(CHECKS)}")
    return [result for _, result in results]


try:
    p, figures = blocks.measure_blocks(RUN, HEADER, NETLIST)
    transistor_codes = whole_conversions()
except (SpiceError, measure.MeasureError, model.ModelError) as error:
    print(f"agreement: {error}", file=sys.stderr)
    sys.exit(1)

# ngspice devices make no noise in a transient, so the model converts without noise here.
converter = model.Converter(p)
model_codes = [converter(c, input_mv) for input_mv, c in CHECKS]
blocks.print_figures(figures)
print(f"model_drop_mv = {model.input_drop_mv(INPUT_MV / frame.STRAP_OHM, p):.5f}")
for (input_mv, c), transistor, modelled in zip(CHECKS, transistor_codes, model_codes):
    print(f"check input={input_mv:.2f} mV c={c} transistor={transistor} model={modelled} "
          f"difference={modelled - transistor}")
print(f"transistor_code = {transistor_codes[0]}")
print(f"model_code = {model_codes[0]}")
print(f"signed_error_lsb = {model_codes[0] - transistor_codes[0]}")
print(f"error_lsb = {abs(model_codes[0] - transistor_codes[0])}")
print(f"worst_error_lsb = {max(abs(m - t) for m, t in zip(model_codes, transistor_codes))}")
