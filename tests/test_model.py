import math

import numpy as np
import pytest

from model import linearity, search, trials
from model.search import CELLS, DESIGN_TARGET, SPECIFICATION_FLOOR, interpolate_signed
from model.transfer import FIXED_MAP, bit_weights, levels, transfer_curve

NO_ERROR = trials.ErrorModel(
    sigma_u=0.0, lsb_gain_mean=0.0, lsb_gain_sigma=0.0,
    threshold_unit_mean_ua=0.0, threshold_unit_sigma_ua=0.0,
    threshold_octet_mean_ua=0.0, threshold_octet_sigma_ua=0.0,
    noise_unit_ua=0.0, noise_octet_ua=0.0,
)


def staircase(step_code, error):
    curve = np.arange(1024.0)
    curve[step_code:] += error
    return curve


# INL and DNL

def test_dnl_of_one_known_step_error():
    dnl = linearity.dnl(staircase(512, 0.5))
    lsb = 1023.5 / 1023
    assert dnl[511] == pytest.approx(1.5 / lsb - 1)
    assert dnl[510] == pytest.approx(1 / lsb - 1)
    assert linearity.worst(dnl) == pytest.approx(1.5 / lsb - 1)


def test_endpoint_inl_of_one_known_step_error():
    inl = linearity.endpoint_inl(staircase(512, 0.5))
    lsb = 1023.5 / 1023
    assert inl[0] == inl[-1] == pytest.approx(0.0)
    assert inl[511] == pytest.approx((511 - 511 * lsb) / lsb)
    assert inl[512] == pytest.approx((512.5 - 512 * lsb) / lsb)
    assert linearity.worst(inl) == pytest.approx((512.5 - 512 * lsb) / lsb)


def test_worst_takes_the_largest_error_of_either_sign():
    low = linearity.worst(linearity.dnl(staircase(300, -0.6)))
    high = linearity.worst(linearity.dnl(staircase(300, 0.3)))
    assert low == pytest.approx(0.6 * 1023 / 1022.4 + (1 - 1023 / 1022.4), abs=1e-9)
    assert high < low
    both = np.vstack([staircase(300, 0.3), staircase(300, -0.6)])
    assert list(linearity.worst(linearity.dnl(both))) == [pytest.approx(high), pytest.approx(low)]
    assert list(linearity.worst(linearity.dnl(both[::-1]))) == [pytest.approx(low), pytest.approx(high)]


def test_a_curve_that_does_not_rise_is_refused():
    with pytest.raises(linearity.LinearityError):
        linearity.dnl(np.arange(1024.0)[::-1])
    with pytest.raises(linearity.LinearityError):
        linearity.endpoint_inl([5.0])


# SFDR

def sampled_tone(harmonic, level_dbc, samples=linearity.SAMPLES, cycles=linearity.TONE_CYCLES):
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    return np.sin(phase) + 10 ** (-level_dbc / 20) * np.sin(harmonic * phase)


def held(cycles_of, samples=linearity.SAMPLES):
    return abs(np.sinc(cycles_of / samples))


@pytest.mark.parametrize("harmonic, level", [(2, 55.0), (3, 70.0)])
def test_sfdr_of_a_tone_with_one_known_harmonic(harmonic, level):
    bin_ = harmonic * linearity.TONE_CYCLES
    expected = level + 20 * math.log10(held(linearity.TONE_CYCLES) / held(bin_))
    assert linearity.sfdr_dbc(sampled_tone(harmonic, level), 0.0) == pytest.approx(expected, abs=1e-6)


def test_sfdr_takes_the_largest_spur():
    tone = sampled_tone(2, 60.0) + 10 ** (-50 / 20) * np.sin(2 * np.pi * 97 * np.arange(linearity.SAMPLES)
                                                           / linearity.SAMPLES)
    expected = 50 + 20 * math.log10(held(linearity.TONE_CYCLES) / held(97))
    assert linearity.sfdr_dbc(tone, 0.0) == pytest.approx(expected, abs=1e-6)


def test_a_glitch_on_every_sample_edge_is_a_spur_of_its_own():
    # impulses that follow the tone's square at the sample edges, as a glitch of each switched element does
    phase = 2 * np.pi * linearity.TONE_CYCLES * np.arange(linearity.SAMPLES) / linearity.SAMPLES
    clean = linearity.sfdr_dbc(np.sin(phase), 0.0)
    glitched = linearity.sfdr_dbc(np.sin(phase), 1e-3 * np.sin(phase) ** 2)
    expected = 20 * math.log10(held(linearity.TONE_CYCLES) / 0.5e-3)
    assert clean > 200
    assert glitched == pytest.approx(expected, abs=0.01)


def test_a_tone_that_does_not_fit_is_refused():
    with pytest.raises(linearity.LinearityError):
        linearity.sfdr_dbc(np.zeros(64), 0.0, cycles=40)


def test_switched_current_counts_each_toggled_bit_with_its_weight():
    weights = 2.0 ** np.arange(10)
    switched = linearity.switched_current(np.array([511, 512, 512, 0]), weights)
    assert list(switched) == [511.0, 1023.0, 0.0, 512.0]


def test_an_ideal_converter_has_only_quantisation_spurs():
    curve = np.arange(1024.0)
    assert linearity.tone_sfdr(curve, 2.0 ** np.arange(10), 0.0) > 78
    assert linearity.tone_sfdr(curve, 2.0 ** np.arange(10), 1e-3) < 65


# transfer curve of every code

def test_levels_match_the_code_by_code_transfer_curve():
    cells = [2.0 ** cell for cell in range(CELLS)]
    lsb = [2.0 ** -(bit + 1) for bit in range(5)]
    assert list(levels(FIXED_MAP, cells, lsb)) == transfer_curve(range(1024), FIXED_MAP, 0.0, cells, lsb)
    assert list(bit_weights(FIXED_MAP, cells, lsb)[5:]) == [2.0 ** 30, sum(cells[28:30]), sum(cells[24:28]),
                                                           sum(cells[16:24]), sum(cells[:16])]


# comparator model

def test_signed_mean_moves_in_a_straight_line_over_log2_of_the_size():
    assert interpolate_signed(1, 0.03, -0.06) == pytest.approx(0.03)
    assert interpolate_signed(8, 0.03, -0.06) == pytest.approx(-0.06)
    assert interpolate_signed(2, 0.03, -0.06) == pytest.approx(0.0)


def test_a_measured_threshold_becomes_the_model_offset_with_its_sign():
    model = trials.ErrorModel(**dict(NO_ERROR.__dict__, threshold_unit_mean_ua=0.1, threshold_octet_mean_ua=-0.4))
    decide = trials.trial_comparator(model, 0, 0.0)
    assert decide(64.05, 64.0, 1) == 0
    assert decide(64.15, 64.0, 1) == 1
    assert decide(512.0, 512.3, 8) == 1
    assert decide(512.0, 512.45, 8) == 0


def test_every_trial_draws_its_own_offset():
    model = trials.ErrorModel(**dict(NO_ERROR.__dict__, sigma_u=0.01, threshold_unit_sigma_ua=0.03,
                                     threshold_octet_sigma_ua=0.1))
    outcome = trials.run(model, 40, seed=3)
    drawn = [trial.offset_sigmas for trial in outcome.trials]
    assert len(set(drawn)) == len(drawn)
    assert 0.6 < np.std(drawn) < 1.4
    again = trials.run(model, 40, seed=3)
    assert [trial.offset_sigmas for trial in again.trials] == drawn


def test_each_trial_draws_its_own_cells_and_lsb_gain():
    model = trials.ErrorModel(**dict(NO_ERROR.__dict__, sigma_u=0.01, lsb_gain_mean=0.001, lsb_gain_sigma=0.002))
    outcome = trials.run(model, 30, seed=4)
    gains = [trial.lsb_gain for trial in outcome.trials]
    assert len(set(gains)) == len(gains)
    first = outcome.trials[0]
    assert first.lsb[0] == pytest.approx((1 + first.lsb_gain) * np.mean(first.cells) / 32)


def test_an_error_free_converter_is_linear():
    summary = trials.run(NO_ERROR, 3, seed=5).summary()
    assert summary["inl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert summary["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert summary["inl_uncal_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert summary["sfdr_dbc"] > 78


# findings of the design review

def comparator_model(settings, sigma_u=0.01, gain_mean=0.0):
    return trials.ErrorModel(
        sigma_u=sigma_u, lsb_gain_mean=gain_mean, lsb_gain_sigma=0.0,
        threshold_unit_mean_ua=0.0, threshold_unit_sigma_ua=settings["offset_unit"],
        threshold_octet_mean_ua=0.0, threshold_octet_sigma_ua=settings["offset_octet"],
        noise_unit_ua=settings["noise_unit"], noise_octet_ua=settings["noise_octet"],
    )


def test_a_comparator_at_the_specification_floors_fails_dnl():
    floors = trials.run(comparator_model(SPECIFICATION_FLOOR), 200, seed=6).summary()
    target = trials.run(comparator_model(DESIGN_TARGET), 200, seed=6).summary()
    assert floors["dnl_lsb"] > 0.5
    assert target["dnl_lsb"] < 0.5


def test_a_two_percent_lsb_gain_error_fails_dnl():
    exact = trials.run(comparator_model(DESIGN_TARGET, sigma_u=0.002), 50, seed=7).summary()
    gained = trials.run(comparator_model(DESIGN_TARGET, sigma_u=0.002, gain_mean=0.02), 50, seed=7).summary()
    assert exact["dnl_lsb"] < 0.5
    assert gained["dnl_lsb"] > 0.5


def test_the_search_sees_the_trial_comparator():
    cells = list(64.0 * (1 + 0.01 * np.random.default_rng(8).standard_normal(CELLS)))
    ideal = search.search(cells, trials.trial_comparator(NO_ERROR, 0, 0.0)).group_map
    model = trials.ErrorModel(**dict(NO_ERROR.__dict__, threshold_unit_mean_ua=5.0, threshold_octet_mean_ua=5.0))
    blind = search.search(cells, trials.trial_comparator(model, 0, 0.0)).group_map
    assert blind != ideal
