import argparse
import os
import re
import sys

# BOUNDS ON THE SHIFT FROM CAPACITANCE ONLY
MID_DNL_LSB = 0.05
GAIN_PCT = 0.1
DNL_LIMIT_LSB = 1.0

# figure, bench, unit, bound on the shift
FIGURES = [
    ("mid_dnl_lsb", "dac", "LSB", MID_DNL_LSB),
    ("dnl_lsb", "dac", "LSB", None),
    ("dnl_bit7", "dac", "LSB", None),
    ("gain_error_pct", "dac", "%", GAIN_PCT),
    ("first_split_error_pct", "dac", "%", None),
    ("balance_64_mv", "balance", "mV", None),
    ("balance_448_mv", "balance", "mV", None),
    ("balance_span_error_pct", "balance", "%", GAIN_PCT),
]
LOGS = {"dac": "post.log", "balance": "command.log"}
FIGURE_LINE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")


def read_figures(folders, corner):
    """Figures of each bench from its own run folder."""
    figures = {}
    for bench, log in LOGS.items():
        path = os.path.join(folders[bench], "spec", bench, corner, log)
        if not os.path.exists(path):
            continue
        for line in open(path):
            match = FIGURE_LINE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def model_dnl(results):
    """Upper end of the model's 40-sample DNL at slow, from the results table."""
    text = open(results).read()
    match = re.search(r"\* - dnl\n\s+- [^\n]*\n\s+-[^\n]*\n\s+- [-0-9.]+ to ([-0-9.]+)\n", text)
    if not match:
        raise SystemExit(f"rc_check: no dnl row with a sample range in {results}")
    revision = re.search(r"at revision (\w+)", text)
    return float(match.group(1)), revision.group(1) if revision else "unknown"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--revision", required=True)
    parser.add_argument("--results", default="doc/results.rst")
    parser.add_argument("folder")
    parser.add_argument("corners", nargs="+")
    args = parser.parse_args()

    print(f"RC against capacitance-only extraction of gr_dac, gr_frontend and gr_bias (DAC bench: bias on capacitance only), revision {args.revision}")
    print()
    print("| figure | corner | C | RC | shift | bound |")
    print("|---|---|---|---|---|---|")
    failures = []
    worst_mid = 0.0
    for corner in args.corners:
        c_folder = os.path.join(args.folder, f"c_{corner}")
        c = read_figures({"dac": c_folder, "balance": c_folder}, corner)
        rc = read_figures({"dac": os.path.join(args.folder, f"rc_{corner}"),
                           "balance": os.path.join(args.folder, f"rc_balance_{corner}")}, corner)
        for name, bench, unit, bound in FIGURES:
            if name not in c or name not in rc:
                failures.append(f"{name} at {corner}: no figure")
                print(f"| {name} | {corner} | {c.get(name, 'missing')} | {rc.get(name, 'missing')} | | |")
                continue
            shift = rc[name] - c[name]
            limit = ""
            if bound is not None:
                limit = f"{bound:g} {unit}"
                if abs(shift) > bound:
                    failures.append(f"{name} at {corner}: shift {shift:+.4f} {unit} (bound {bound:g})")
            if name == "mid_dnl_lsb":
                worst_mid = max(worst_mid, abs(shift))
            print(f"| {name} | {corner} | {c[name]:.5g} | {rc[name]:.5g} | {shift:+.4f} | {limit} |")

    model, model_revision = model_dnl(args.results)
    total = model + worst_mid
    print()
    print(f"model DNL over 40 samples at slow (revision {model_revision}): {model:.4f} LSB; "
          f"with the largest DNL shift at 255 to 256: {total:.4f} LSB (limit {DNL_LIMIT_LSB:g})")
    if total > DNL_LIMIT_LSB:
        failures.append(f"dnl: model {model:.4f} + RC shift {worst_mid:.4f} LSB exceeds {DNL_LIMIT_LSB:g}, "
                        "a miss of dnl for signoff/pending")
    for failure in failures:
        print(f"FAIL {failure}")
    print("RC CHECK " + ("FAIL" if failures else "PASS"))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
