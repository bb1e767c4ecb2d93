import argparse
import math
import re
import sys

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

POWER_BLOCKS = [("front end", "frontend_uw"), ("DAC", "dac_uw"), ("trim switches", "trim_uw"), ("bias, trim units", "bias_uw"),
                ("preamp", "preamp_uw"), ("latch", "latch_uw"), ("drivers", "drivers_uw")]
NOISE_BLOCKS = [("front end and DAC", "frontend_dac_lsb"), ("trim", "trim_lsb"), ("bias", "bias_lsb"),
                ("preamp", "preamp_lsb"), ("latch", "latch_lsb")]
# Sums must agree with the bench's own total to this share, or a part was missed or counted twice.
TOLERANCE = 0.005


class FigureError(Exception):
    """A run log that lacks a figure or holds a garbled one."""


def read_figures(path, names):
    """The last value printed under each of NAMES in a run log."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise FigureError(str(error)) from error
    found = {}
    for line in lines:
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise FigureError(f"{path}: {match.group(1)} = {match.group(2)} is no number") from None
            if not math.isfinite(value):
                raise FigureError(f"{path}: {match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"{path}: no figure {', '.join(missing)}")
    return found


def power_parts(blocks_log, logic_log):
    """Power of each block and of the logic in uW, checked against the deck's own total."""
    figures = read_figures(blocks_log, [key for _, key in POWER_BLOCKS] + ["analog_uw"])
    logic = read_figures(logic_log, ["logic_uw"])["logic_uw"]
    parts = [(label, figures[key]) for label, key in POWER_BLOCKS]
    total = sum(value for _, value in parts)
    if abs(total - figures["analog_uw"]) > TOLERANCE * figures["analog_uw"]:
        raise FigureError(f"blocks add up to {total:.3f} uW, the supplies give {figures['analog_uw']:.3f} uW")
    return parts + [("logic", logic)]


def noise_parts(noise_log):
    """Input-referred rms noise of each group in LSB, checked against the bench's total in quadrature."""
    figures = read_figures(noise_log, [key for _, key in NOISE_BLOCKS] + ["input_lsb_rms"])
    parts = [(label, figures[key]) for label, key in NOISE_BLOCKS]
    total = math.sqrt(sum(value ** 2 for _, value in parts))
    if abs(total - figures["input_lsb_rms"]) > TOLERANCE * figures["input_lsb_rms"]:
        raise FigureError(f"groups add up to {total:.4f} LSB rms, the bench gives {figures['input_lsb_rms']:.4f}")
    return parts, figures["input_lsb_rms"]


def bars(parts, unit, title, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    labels = [label for label, _ in parts]
    values = [value for _, value in parts]
    axes.barh(labels[::-1], values[::-1], color="tab:blue")
    for position, value in enumerate(values[::-1]):
        axes.text(value, position, f" {value:.3g}", va="center", fontsize=8)
    axes.set_xlabel(unit)
    axes.set_title(title, fontsize=9)
    axes.set_xlim(0, max(values) * 1.15)
    axes.grid(axis="x", alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Power or noise by block")
    parser.add_argument("kind", choices=["power", "noise"])
    parser.add_argument("--revision", required=True, help="revision of the runs")
    parser.add_argument("--logic-run", help="power: the power bench's log, for the logic figure")
    parser.add_argument("--logic-revision", help="power: revision of the power bench's run")
    parser.add_argument("log", help="run log of power_blocks or of the noise bench")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        if args.kind == "power":
            if not args.logic_run or not args.logic_revision:
                raise FigureError("power needs --logic-run and --logic-revision")
            parts = power_parts(args.log, args.logic_run)
            total = sum(value for _, value in parts)
            title = (f"Power by block at tt, one conversion at 10 mV, {total:.1f} uW in all\n"
                     f"(power_blocks at revision {args.revision}, logic from the power bench "
                     f"at revision {args.logic_revision})")
            unit = "uW"
        else:
            parts, total = noise_parts(args.log)
            title = (f"Input-referred noise by group at tt, {total:.3f} LSB rms in all, an estimate from .noise\n"
                     f"(noise bench on the schematics at revision {args.revision})")
            unit = "LSB rms"
    except FigureError as error:
        print(f"plot_blocks: {error}", file=sys.stderr)
        return 1
    for label, value in parts:
        print(f"{label}: {value:.4g} {unit}")
    bars(parts, unit, title, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
