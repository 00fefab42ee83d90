import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.model import CLOCK_PERIOD, TRIAL_SEED, TRIALS  # noqa: E402
from model import linearity, trials  # noqa: E402
from model.transfer import FIXED_MAP, bit_weights, levels  # noqa: E402

NEEDED = [
    "sigma_u_pct", "lsb_gain_mean_pct", "lsb_gain_sigma_pct", "offset_unit_mean_na",
    "offset_unit_sigma_na", "offset_octet_mean_na", "offset_octet_sigma_na", "noise_unit_na",
    "noise_octet_na", "glitch_skew_ps",
]


class PlotError(Exception):
    pass


# the figures that a model bench run printed into its command log
def printed_figures(run_folder):
    path = Path(run_folder) / "command.log"
    if not path.is_file():
        raise PlotError(f"missing {path}")
    figures = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise PlotError(f"{path}: '{line}' is not a number") from None
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise PlotError(f"{path} lacks {', '.join(missing)}")
    return figures


# the error model as the bench builds it, from its printed figures
def error_model(figures):
    return trials.ErrorModel(
        sigma_u=figures["sigma_u_pct"] / 100,
        lsb_gain_mean=figures["lsb_gain_mean_pct"] / 100,
        lsb_gain_sigma=figures["lsb_gain_sigma_pct"] / 100,
        threshold_unit_mean_ua=figures["offset_unit_mean_na"] / 1000,
        threshold_unit_sigma_ua=figures["offset_unit_sigma_na"] / 1000,
        threshold_octet_mean_ua=figures["offset_octet_mean_na"] / 1000,
        threshold_octet_sigma_ua=figures["offset_octet_sigma_na"] / 1000,
        noise_unit_ua=figures["noise_unit_na"] / 1000,
        noise_octet_ua=figures["noise_octet_na"] / 1000,
        glitch_skew=figures["glitch_skew_ps"] * 1e-12 / 2 / CLOCK_PERIOD,
    )


# the trial whose INL after calibration is the median of the run
def typical_trial(outcome):
    return outcome.trials[int(np.argsort(outcome.inl)[len(outcome.inl) // 2])]


def plot_typical(trial, output):
    calibrated = levels(trial.group_map, trial.cells, trial.lsb)
    fixed = levels(FIXED_MAP, trial.cells, trial.lsb)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    codes = np.arange(len(calibrated))
    upper.plot(codes, linearity.endpoint_inl(fixed), linewidth=0.8, label="fixed map")
    upper.plot(codes, linearity.endpoint_inl(calibrated), linewidth=0.8, label="calibrated")
    upper.set_ylabel("INL (LSB)")
    upper.legend(loc="upper right", fontsize=8)
    lower.plot(codes[1:], linearity.dnl(fixed), linewidth=0.8)
    lower.plot(codes[1:], linearity.dnl(calibrated), linewidth=0.8)
    lower.set_ylabel("DNL (LSB)")
    lower.set_xlabel("code")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def plot_histograms(outcomes, output):
    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 3))
    for corner, outcome in outcomes.items():
        left.hist(outcome.inl, bins=40, histtype="step", label=corner)
        right.hist(outcome.dnl, bins=40, histtype="step", label=corner)
    left.axvline(0.5, color="gray", linestyle="--", linewidth=0.8)
    right.axvline(0.5, color="gray", linestyle="--", linewidth=0.8)
    left.set_xlabel("worst INL after calibration (LSB)")
    right.set_xlabel("worst DNL after calibration (LSB)")
    left.set_ylabel(f"trials of {TRIALS}")
    left.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def plot_spectrum(trial, model, output):
    calibrated = levels(trial.group_map, trial.cells, trial.lsb)
    weights = bit_weights(trial.group_map, trial.cells, trial.lsb)
    codes = linearity.tone_codes()
    samples = calibrated[codes]
    impulses = model.glitch_skew * linearity.switched_current(codes, weights)
    spectrum = linearity.spectrum(samples, impulses)
    relative = 20 * np.log10(spectrum[1:] / spectrum[linearity.TONE_CYCLES])
    frequency = np.arange(1, len(spectrum)) / linearity.SAMPLES
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(frequency, relative, linewidth=0.6)
    axis.set_xlabel("frequency (share of the clock)")
    axis.set_ylabel("dBc")
    axis.set_ylim(-140, 5)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main(argv):
    if len(argv) < 4 or len(argv) % 2 != 0:
        raise PlotError("usage: plot_model.py OUTPUT_FOLDER CORNER RUN_FOLDER [CORNER RUN_FOLDER ...]")
    output = Path(argv[1])
    runs = dict(zip(argv[2::2], argv[3::2]))
    models = {corner: error_model(printed_figures(folder)) for corner, folder in runs.items()}
    outcomes = {corner: trials.run(model, TRIALS, TRIAL_SEED) for corner, model in models.items()}
    first = next(iter(runs))
    trial = typical_trial(outcomes[first])
    plot_typical(trial, output / "model_linearity.png")
    plot_histograms(outcomes, output / "model_histogram.png")
    plot_spectrum(trial, models[first], output / "model_spectrum.png")
    for corner, outcome in outcomes.items():
        summary = outcome.summary()
        print(corner + " " + " ".join(f"{name} = {value:.4f}" for name, value in summary.items()))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except PlotError as error:
        print(f"plot_model: {error}", file=sys.stderr)
        sys.exit(1)
