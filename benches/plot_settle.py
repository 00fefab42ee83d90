import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure, settle_post  # noqa: E402

# one LSB of 2 uA moves the differential output by 200 uV across the two 50 ohm loads
LSB_V = 2 * settle_post.BAND


def main(run_folder, vdd, output):
    data = measure.read_table(Path(run_folder) / "settle.txt", 6)
    time, differential, clock, upper = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    steps = settle_post.settle_times(time, differential, clock, upper, 0.5 * vdd)

    figure, panels = plt.subplots(1, len(steps), figsize=(7, 3), sharey=False)
    for panel, (edge, direction, settle) in zip(np.atleast_1d(panels), steps):
        final = measure.window_average(time, differential, edge + settle_post.FINAL_START,
                                       edge + settle_post.FINAL_STOP)
        shown = (time > edge - 3e-9) & (time < edge + 12e-9)
        panel.plot((time[shown] - edge) * 1e9, (differential[shown] - final) / LSB_V)
        panel.axhline(0.5, color="gray", linestyle="--", linewidth=0.8)
        panel.axhline(-0.5, color="gray", linestyle="--", linewidth=0.8)
        panel.axvline(settle * 1e9, color="gray", linewidth=0.8)
        name = "511 to 512" if direction > 0 else "512 to 511"
        panel.set_title(f"{name}, settled in {settle * 1e9:.2f} ns", fontsize=9)
        panel.set_xlabel("time from the latch edge (ns)")
    np.atleast_1d(panels)[0].set_ylabel("output less final value (LSB)")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_settle.py RUN_FOLDER VDD OUTPUT.png")
    main(sys.argv[1], float(sys.argv[2]), sys.argv[3])
