import argparse
import csv
import glob
import math
import os
import statistics
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from gemrail import model, trim
from gemrail.measure import LSB_MV

HEADER = ["code", "transition_mv"]


class TransitionError(Exception):
    """A transitions file that cannot give a transfer."""


def read_transitions(path):
    """Transition of each code 1 to 511 in mV, from a model run's transitions.csv."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise TransitionError(str(error)) from error
    if not lines or [field.strip() for field in lines[0]] != HEADER:
        raise TransitionError(f"{path}: header {lines[0] if lines else 'missing'}, expected {HEADER}")
    found = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 2:
            raise TransitionError(f"{path} line {number}: {len(fields)} fields")
        try:
            code, level = int(fields[0]), float(fields[1])
        except ValueError:
            raise TransitionError(f"{path} line {number}: {fields}") from None
        if not 1 <= code <= model.TOP_CODE or code in found or not math.isfinite(level):
            raise TransitionError(f"{path} line {number}: code {code} at {level}")
        found[code] = level
    if len(found) != model.TOP_CODE:
        raise TransitionError(f"{path}: {len(found)} transitions, expected {model.TOP_CODE}")
    levels = [found[code] for code in range(1, model.TOP_CODE + 1)]
    if any(later < earlier for earlier, later in zip(levels, levels[1:])):
        raise TransitionError(f"{path}: transitions fall")
    return levels


def code_at(levels, input_mv):
    """Noise-free code at INPUT_MV: the count of transitions at or below it."""
    return sum(level <= input_mv for level in levels)


def errors_lsb(levels):
    """Error at each transition, untrimmed and after the host's two-point correction, in LSB.

    Code k ideally starts at k LSB, because the search keeps a bit when the drop is above the
    trial level.
    """
    low = code_at(levels, trim.LOW_MV)
    high = code_at(levels, trim.HIGH_MV)
    raw = [level / LSB_MV - code for code, level in enumerate(levels, start=1)]
    corrected = [trim.report(code, low, high) - level / LSB_MV for code, level in enumerate(levels, start=1)]
    return raw, corrected, (low, high)


def linearity_statistics(samples):
    """Mean and sigma of DNL and INL at each code, and 3 sigma of the largest magnitudes, over SAMPLES."""
    if len(samples) < 2:
        raise TransitionError(f"{len(samples)} samples, at least 2 needed")
    curves = [model.linearity_lsb(levels) for levels in samples]
    result = {}
    for index, name in enumerate(("dnl", "inl")):
        per_code = list(zip(*(curve[index] for curve in curves)))
        largest = [max(abs(value) for value in curve[index]) for curve in curves]
        result[name] = {
            "mean": [statistics.mean(values) for values in per_code],
            "sigma": [statistics.stdev(values) for values in per_code],
            "three_sigma_lsb": statistics.mean(largest) + 3 * statistics.stdev(largest),
        }
    return result


def sample_files(run):
    files = sorted(glob.glob(os.path.join(run, "spec", "model", "*", "transitions.csv")))
    if not files:
        raise TransitionError(f"{run}: no transitions.csv under spec/model")
    return files


def plot_transfer(levels, revision, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    raw, corrected, (low, high) = errors_lsb(levels)
    codes = range(1, model.TOP_CODE + 1)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True)
    top.step(levels, codes, where="post", label="model")
    top.plot([0, model.TOP_CODE * LSB_MV], [0, model.TOP_CODE], color="grey", linewidth=0.8, label="ideal")
    top.set_ylabel("code")
    top.legend(fontsize=8)
    top.set_title(f"Transfer and error at tt, model (revision {revision})", fontsize=9)
    bottom.plot(levels, raw, label="untrimmed", linewidth=1)
    bottom.plot(levels, corrected, label=f"two-point corrected (codes {low} and {high})", linewidth=1)
    bottom.set_xlabel("strap drop at the transition (mV)")
    bottom.set_ylabel("error (LSB)")
    bottom.legend(fontsize=8)
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def plot_linearity(result, count, revision, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True)
    for panel, name in zip(axes, ("dnl", "inl")):
        mean, sigma = result[name]["mean"], result[name]["sigma"]
        codes = range(1, len(mean) + 1)
        panel.plot(codes, mean, linewidth=0.8, label="mean")
        panel.fill_between(codes, [m - 3 * s for m, s in zip(mean, sigma)], [m + 3 * s for m, s in zip(mean, sigma)],
                           alpha=0.3, label="mean +- 3 sigma")
        panel.set_ylabel(f"{name.upper()} (LSB)")
        panel.grid(alpha=0.3)
        panel.legend(fontsize=8, loc="upper right")
    axes[0].set_title(f"DNL and INL at slow over {count} DAC mismatch samples, model (revision {revision}); "
                      f"3 sigma {result['dnl']['three_sigma_lsb']:.3f} and {result['inl']['three_sigma_lsb']:.3f} LSB",
                      fontsize=9)
    axes[1].set_xlabel("code")
    figure.tight_layout()
    # A palette of few colours keeps the plot of 511 codes under 100 kB.
    from PIL import Image
    figure.savefig(output)
    Image.open(output).convert("RGB").quantize(64).save(output, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model transfer at one corner, or linearity over samples")
    parser.add_argument("kind", choices=["transfer", "linearity"])
    parser.add_argument("--revision", required=True)
    parser.add_argument("run", help="transfer: a transitions.csv; linearity: a signoff sim folder of samples")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        if args.kind == "transfer":
            levels = read_transitions(args.run)
            raw, corrected, _ = errors_lsb(levels)
            print(f"largest error {max(raw, key=abs):.3f} LSB untrimmed, {max(corrected, key=abs):.3f} LSB corrected")
            plot_transfer(levels, args.revision, args.output)
        else:
            files = sample_files(args.run)
            result = linearity_statistics([read_transitions(path) for path in files])
            print(f"{len(files)} samples: DNL {result['dnl']['three_sigma_lsb']:.3f} LSB, "
                  f"INL {result['inl']['three_sigma_lsb']:.3f} LSB, mean + 3 sigma of the largest magnitude")
            plot_linearity(result, len(files), args.revision, args.output)
    except (TransitionError, model.ModelError) as error:
        print(f"plot_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
