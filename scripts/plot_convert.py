import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, ".")
from gemrail import frame as conversion_frame
from gemrail.measure import ideal_code, read_columns
from gemrail.post import INPUTS_MV


def main(frame, out):
    time, (dac, diff) = read_columns(frame, 2)
    time_us = [t * 1e6 for t in time]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True)
    top.plot(time_us, dac, lw=0.8, color="tab:blue")
    for index, input_mv in enumerate(INPUTS_MV["convert"]):
        start = 0.0 if index == 0 else conversion_frame.end_of(index - 1) * 1e6
        end = conversion_frame.end_of(index) * 1e6
        top.hlines(ideal_code(input_mv), start, end, colors="tab:gray", linestyles="dashed", lw=0.8)
    top.set_ylabel("DAC code")
    top.set_ylim(0, 512)
    bottom.plot(time_us, [1e3 * d for d in diff], lw=0.6, color="tab:red")
    bottom.set_ylabel("preamp out (mV)")
    bottom.set_ylim(-60, 60)
    bottom.set_xlabel("time (us)")
    top.set_title("Whole circuit at tt: 2.5, 17.5 and 10.0 mV (dashed: ideal codes)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:])
