import argparse
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from gemrail import measure, post

LIMIT_LSB = 0.5


def corner_label(folder):
    """Process, supply and temperature from the run's header line."""
    with open(os.path.join(folder, "run.sp")) as handle:
        match = re.match(r"\* run at (\w+), ([0-9.]+ V), (-?[0-9.]+ C)", handle.readline())
    if not match:
        raise measure.MeasureError(f"{folder}: no corner line in run.sp")
    return ", ".join(match.groups())


def load_run(run, corner):
    """Corner label and, for each code, the input-referred ripple against frequency.

    signoff sim also runs the hot low-supply crossing of the corner, in a folder of its own.
    """
    folder = os.path.join(run, "spec", "supply", corner)
    if not os.path.isdir(folder):
        raise measure.MeasureError(f"{run}: no supply run at {corner}")
    return corner_label(folder), {code: post.supply_referred_lsb(folder, "all", code) for code in post.SUPPLY_CODES}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Input-referred supply ripple against frequency")
    parser.add_argument("--revision", required=True)
    parser.add_argument("runs", nargs="+", help="CORNER=RUN folders of signoff sim, then the PNG")
    args = parser.parse_args(argv)
    if len(args.runs) < 2:
        parser.error("give at least one CORNER=RUN and the PNG")
    *runs, output = args.runs
    try:
        loaded = [(name, *load_run(folder, name)) for name, folder in (run.split("=", 1) for run in runs)]
    except (measure.MeasureError, ValueError, OSError) as error:
        print(f"plot_supply: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    styles = {64: ":", 256: "--", 448: "-"}
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for (name, label, curves), colour in zip(loaded, plt.rcParams["axes.prop_cycle"].by_key()["color"]):
        for code, (frequency, ripple) in curves.items():
            axes.loglog(frequency, ripple, color=colour, linestyle=styles[code], label=f"{label}, code {code}")
            print(f"{name}: {label}: code {code} worst {max(ripple):.3g} LSB")
    axes.axhline(LIMIT_LSB, color="black", linewidth=0.8)
    axes.set_xlabel("ripple frequency (Hz)")
    axes.set_ylabel("input-referred ripple (LSB)")
    axes.set_title(f"20 mV of ripple on the shared supply, c = 16 (supply bench, revision {args.revision})",
                   fontsize=9)
    axes.legend(fontsize=7, loc="upper left", ncol=3)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
