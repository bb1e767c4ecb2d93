import csv
import sys
from pathlib import Path

CORNERS = ["slow_cold", "fast_cold", "fast_hot_low", "slow_hot_low", "slow_bcs", "fast_wcs"]


def read_runs(root):
    figures = {}
    for values in sorted(Path(root).glob("*/*/spec/values.csv")):
        corner = values.parts[-4]
        with open(values, newline="") as handle:
            for row in csv.DictReader(handle):
                figures.setdefault(row["row"], {})[corner] = (row["value"], row["unit"])
    return figures


def table(figures, corners):
    lines = ["| row | " + " | ".join(corners) + " |",
             "|---|" + "---|" * len(corners)]
    for row in sorted(figures):
        cells = []
        for corner in corners:
            value = figures[row].get(corner)
            if value is None:
                cells.append("not run")
            elif not value[0]:
                cells.append("no figure")
            else:
                cells.append(f"{float(value[0]):.4g} {value[1]}")
        lines.append(f"| {row} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(root):
    figures = read_runs(root)
    if not figures:
        raise SystemExit(f"no figures under {root}")
    corners = [corner for corner in CORNERS if any(corner in row for row in figures.values())]
    sys.stdout.write(table(figures, corners))


if __name__ == "__main__":
    main(*sys.argv[1:])
