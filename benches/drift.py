import importlib.util
import os
import sys

sys.path.insert(0, os.getcwd())

from gemrail import measure, model, trim
from gemrail.session import SpiceError

ROOT = os.getcwd()
RUN = os.environ["SIGNOFF_DIR"]
TRIM_TEMP = 27
READ_TEMPS = (-40, 125)
INPUT_MV = 10.00

spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
blocks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(blocks)


def label(temp):
    return f"m{-temp}" if temp < 0 else f"{temp}"


# BLOCK FIGURES AT EACH TEMPERATURE
# Each deck sets its own .temp after the corner header.
converters = {}
try:
    for temp in (TRIM_TEMP, *READ_TEMPS):
        p, figures = blocks.measure_blocks(RUN, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                           temp=temp, name=f"blocks_{label(temp)}")
        converters[temp] = model.Converter(p)
        for name in ("full_scale_ua", "rs_kohm", "frontend_offset_mv", "trim_step_mv"):
            print(f"{name}_{label(temp)} = {figures[name]:.6g}")
except (SpiceError, measure.MeasureError, model.ModelError) as error:
    print(f"drift: {error}", file=sys.stderr)
    sys.exit(1)

# TRIM AT 27 C, READ HOT AND COLD
# The model converts without noise, so the error is the drift alone.
host = trim.Host(converters[TRIM_TEMP], trim.START_CODE)
result = host.trim_and_read(INPUT_MV)
print(f"trim_code = {result['c']}")
print(f"code_low = {result['low']}")
print(f"code_high = {result['high']}")
print(f"error_lsb_{label(TRIM_TEMP)} = {result['error_lsb']:.3f}")
errors = []
for temp in READ_TEMPS:
    code = converters[temp](result["c"], INPUT_MV)
    error = trim.report(code, result["low"], result["high"]) - INPUT_MV / measure.LSB_MV
    errors.append(error)
    print(f"code_{label(temp)} = {code}")
    print(f"error_lsb_{label(temp)} = {error:.3f}")
print(f"signed_error_lsb = {model.largest(errors):.3f}")
print(f"error_lsb = {abs(model.largest(errors)):.3f}")
