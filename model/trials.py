from dataclasses import dataclass

import numpy as np

from model import linearity, search
from model.transfer import FIXED_MAP, LSB_BITS, bit_weights, levels

UNIT_UA = 64.0
PERCENTILE = 99


# Currents in uA, shares as fractions, and the comparator as the difference CALA - CALB at which
# its decision flips, with the rms of its input noise.
@dataclass(frozen=True)
class ErrorModel:
    sigma_u: float
    lsb_gain_mean: float
    lsb_gain_sigma: float
    threshold_unit_mean_ua: float
    threshold_unit_sigma_ua: float
    threshold_octet_mean_ua: float
    threshold_octet_sigma_ua: float
    noise_unit_ua: float
    noise_octet_ua: float
    glitch_skew: float = 0.0


@dataclass(frozen=True)
class Trial:
    cells: np.ndarray
    lsb: np.ndarray
    lsb_gain: float
    offset_sigmas: float
    group_map: list


@dataclass(frozen=True)
class Outcome:
    inl: np.ndarray
    dnl: np.ndarray
    inl_uncalibrated: np.ndarray
    sfdr: np.ndarray
    trials: list

    def summary(self):
        return dict(
            inl_lsb=float(np.percentile(self.inl, PERCENTILE)),
            dnl_lsb=float(np.percentile(self.dnl, PERCENTILE)),
            inl_uncal_lsb=float(np.percentile(self.inl_uncalibrated, PERCENTILE)),
            sfdr_dbc=float(np.percentile(self.sfdr, 100 - PERCENTILE)),
        )


# the comparator of one trial, with its own offset drawn from the measured spread
def trial_comparator(model, seed, offset_sigmas):
    return search.comparator(
        seed,
        offset_unit=model.threshold_unit_sigma_ua,
        offset_octet=model.threshold_octet_sigma_ua,
        noise_unit=model.noise_unit_ua,
        noise_octet=model.noise_octet_ua,
        offset_sigmas=-offset_sigmas,
        mean_unit=-model.threshold_unit_mean_ua,
        mean_octet=-model.threshold_octet_mean_ua,
    )


def draw_trial(model, rng, seed):
    # unit cells, then the LSB array's gain against their mean
    cells = UNIT_UA * (1 + model.sigma_u * rng.standard_normal(search.CELLS))
    lsb_gain = model.lsb_gain_mean + model.lsb_gain_sigma * rng.standard_normal()
    lsb = (1 + lsb_gain) * np.mean(cells) / 32 * 2.0 ** np.arange(LSB_BITS)

    # a comparator of its own, then the search on it
    offset_sigmas = rng.standard_normal()
    decide = trial_comparator(model, seed, offset_sigmas)
    group_map = search.search(list(cells), decide).group_map
    return Trial(cells, lsb, lsb_gain, offset_sigmas, group_map)


def run(model, count, seed):
    rng = np.random.default_rng(seed)
    trials = [draw_trial(model, rng, seed * 1_000_003 + number) for number in range(count)]

    # transfer curves after calibration and with the fixed map
    calibrated = np.array([levels(trial.group_map, trial.cells, trial.lsb) for trial in trials])
    fixed = np.array([levels(FIXED_MAP, trial.cells, trial.lsb) for trial in trials])
    weights = np.array([bit_weights(trial.group_map, trial.cells, trial.lsb) for trial in trials])

    return Outcome(
        inl=linearity.worst(linearity.endpoint_inl(calibrated)),
        dnl=linearity.worst(linearity.dnl(calibrated)),
        inl_uncalibrated=linearity.worst(linearity.endpoint_inl(fixed)),
        sfdr=linearity.tone_sfdr(calibrated, weights, model.glitch_skew),
        trials=trials,
    )
