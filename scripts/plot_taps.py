import argparse
import glob
import math
import os
import re
import sys

LIMIT_UA = 40.0
STATES = ("c31", "c0")


class SweepError(Exception):
    """A taps sweep that cannot be read."""


def read_sweep(path):
    """Drop in mV and the TAPH and TAPL currents in uA of one wrdata file of the taps sweep."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise SweepError(str(error)) from error
    drop, high, low = [], [], []
    for number, fields in enumerate(lines, start=1):
        if len(fields) != 6:
            raise SweepError(f"{path} line {number}: {len(fields)} columns, expected 6")
        try:
            values = [float(field) for field in fields[1::2]]
        except ValueError:
            raise SweepError(f"{path} line {number}: no number") from None
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"{path} line {number}: no finite number")
        drop.append(values[0])
        high.append(values[1])
        low.append(values[2])
    if len(drop) < 2 or any(later <= earlier for earlier, later in zip(drop, drop[1:])):
        raise SweepError(f"{path}: the drop does not rise over at least two points")
    return drop, high, low


def worst(curves):
    """Pointwise largest current over the trim states, which must share their inputs."""
    drops = curves[0][0]
    if any(curve[0] != drops for curve in curves):
        raise SweepError("trim states swept over different inputs")
    return drops, [max(values) for values in zip(*(curve[1] for curve in curves))], \
        [max(values) for values in zip(*(curve[2] for curve in curves))]


def crossing(drops, currents, limit=LIMIT_UA):
    """First input at which CURRENTS reach LIMIT, interpolated, or None within the sweep."""
    if currents[0] >= limit:
        return drops[0]
    for index in range(1, len(drops)):
        if currents[index] >= limit:
            below, above = currents[index - 1], currents[index]
            return drops[index - 1] + (drops[index] - drops[index - 1]) * (limit - below) / (above - below)
    return None


def corner_label(folder):
    """Process, supply and temperature from the run's header line."""
    with open(os.path.join(folder, "run.sp")) as handle:
        match = re.match(r"\* run at (\w+), ([0-9.]+ V), (-?[0-9.]+ C)", handle.readline())
    if not match:
        raise SweepError(f"{folder}: no corner line in run.sp")
    return ", ".join(match.groups())


def load_folder(folder):
    curves = [read_sweep(os.path.join(folder, f"taps_sweep_{state}.dat")) for state in STATES]
    return corner_label(folder), worst(curves)


def load_run(run):
    folders = sorted(glob.glob(os.path.join(run, "spec", "taps_sweep", "*")))
    if len(folders) != 1:
        raise SweepError(f"{run}: {len(folders)} taps sweep folders, expected 1")
    return load_folder(folders[0])


def sample_summary(sweeps):
    """Largest TAPH, the earliest 40 uA crossing and the count of samples that cross."""
    if not sweeps:
        raise SweepError("no samples")
    peaks = [max(high) for drops, high, _ in sweeps]
    crossings = [crossing(drops, high) for drops, high, _ in sweeps]
    reached = [value for value in crossings if value is not None]
    return {"samples": len(sweeps), "largest_ua": max(peaks), "smallest_ua": min(peaks),
            "crossing": len(reached), "earliest_mv": min(reached) if reached else None}


def samples_main(run):
    folders = sorted(glob.glob(os.path.join(run, "spec", "taps_sweep", "*")))
    try:
        loaded = [load_folder(folder) for folder in folders]
        summary = sample_summary([sweep for _, sweep in loaded])
    except (SweepError, OSError) as error:
        print(f"plot_taps: {error}", file=sys.stderr)
        return 1
    earliest = f"{summary['earliest_mv']:.2f} mV" if summary["earliest_mv"] is not None else "none"
    print(f"{loaded[0][0]}: {summary['samples']} samples, largest TAPH from {summary['smallest_ua']:.2f} to "
          f"{summary['largest_ua']:.2f} uA, {summary['crossing']} reach 40 uA, earliest at {earliest}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tap currents against the strap drop")
    parser.add_argument("--revision", required=True)
    parser.add_argument("--samples", help="summarise the mismatch samples of one run folder and plot nothing")
    parser.add_argument("runs", nargs="*", help="NAME=RUN folders of signoff sim, then the PNG")
    args = parser.parse_args(argv)
    if args.samples:
        return samples_main(args.samples)
    if len(args.runs) < 2:
        parser.error("give at least one NAME=RUN and the PNG")
    *runs, output = args.runs
    try:
        loaded = [(name, *load_run(folder)) for name, folder in (run.split("=", 1) for run in runs)]
    except (SweepError, ValueError, OSError) as error:
        print(f"plot_taps: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for (name, label, (drops, high, low)), colour in zip(loaded, plt.rcParams["axes.prop_cycle"].by_key()["color"]):
        reached = crossing(drops, high)
        words = f"{reached:.1f} mV" if reached is not None else f"none up to {drops[-1]:.0f} mV, {max(high):.2f} uA"
        axes.plot(drops, high, color=colour, label=f"TAPH {label} (40 uA: {words})")
        axes.plot(drops, low, color=colour, linestyle="--", label=f"TAPL {label}")
        if reached is not None:
            axes.plot([reached], [LIMIT_UA], "o", color=colour)
        print(f"{name}: {label}: TAPH 40 uA crossing {words}; TAPH {high[0]:.2f} to {max(high):.2f} uA")
    axes.axhline(LIMIT_UA, color="black", linewidth=0.8)
    axes.set_xlabel("strap drop (mV)")
    axes.set_ylabel("tap current (uA)")
    axes.set_title(f"Tap currents at code 511, worst of c = 0 and c = 31 (taps_sweep, revision {args.revision})",
                   fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
