import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(run_folder, output):
    data = np.loadtxt(Path(run_folder) / "staircase.txt", ndmin=2)
    codes, measured, predicted = data[:, 0], data[:, 1], data[:, 2]
    lsb = (measured[-1] - measured[0]) / 1023
    error = (measured - predicted) / lsb

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4.2), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    upper.step(codes, measured * 1e3, where="post", label="transistors")
    upper.plot(codes, predicted * 1e3, ".", label="model from the cell readings")
    upper.set_ylabel("OUTP current (mA)")
    upper.legend(loc="upper left", fontsize=8)
    lower.plot(codes, error, "o-", markersize=3)
    lower.axhline(0.25, color="gray", linestyle="--", linewidth=0.8)
    lower.axhline(-0.25, color="gray", linestyle="--", linewidth=0.8)
    lower.set_ylabel("error (LSB)")
    lower.set_xlabel("code")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_staircase.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
