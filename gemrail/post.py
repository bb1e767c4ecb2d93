import os
import sys

from . import measure

# Inputs of the whole-circuit decks, in conversion order.
INPUTS_MV = {
    "convert": [2.5, 17.5, 10.0],
    "offset": [10.0],
}


def figures(bench, path, vdd):
    time, (code, done) = measure.read_columns(path, 2)
    results = measure.conversions(time, done, code, vdd / 2)
    inputs = INPUTS_MV[bench]
    if len(results) != len(inputs):
        raise measure.MeasureError(f"{len(results)} results, expected {len(inputs)}")
    codes = [value for _, value in results]
    lines = [f"code_{number} = {value}" for number, value in enumerate(codes)]
    if bench == "convert":
        lines.append(f"error_lsb = {abs(measure.largest_error(codes, inputs)):.3f}")
        lines.append(f"clocks_per_conversion = {measure.clocks_per_conversion([t for t, _ in results])}")
    else:
        lines.append(f"offset_mv = {measure.offset_mv(codes[0], inputs[0]):.4f}")
    return lines


def main(argv):
    bench = argv[1]
    path = os.path.join(os.environ["SIGNOFF_DIR"], f"{bench}.dat")
    try:
        lines = figures(bench, path, float(os.environ["SIGNOFF_VDD"]))
    except measure.MeasureError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
