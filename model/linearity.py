import numpy as np

from model.transfer import CODE_BITS, code_bits

# A full-scale tone of 821 cycles in 8192 samples sits at 0.1002 of the clock, and a prime cycle
# count spreads the quantisation error over the whole spectrum instead of into harmonics.
SAMPLES = 8192
TONE_CYCLES = 821


class LinearityError(ValueError):
    pass


# Every function takes the output levels of the codes as the last axis, so one call serves a
# single transfer curve or a stack of trials.
def lsb_size(levels):
    levels = np.asarray(levels, dtype=float)
    if levels.shape[-1] < 2:
        raise LinearityError("a transfer curve needs at least two codes")
    lsb = (levels[..., -1] - levels[..., 0]) / (levels.shape[-1] - 1)
    if not np.all(lsb > 0):
        raise LinearityError("the output does not rise from the first code to the last")
    return lsb


# deviation from the line through the end points, in LSB
def endpoint_inl(levels):
    levels = np.asarray(levels, dtype=float)
    lsb = lsb_size(levels)[..., None]
    codes = np.arange(levels.shape[-1])
    return (levels - levels[..., :1] - lsb * codes) / lsb


def dnl(levels):
    levels = np.asarray(levels, dtype=float)
    return np.diff(levels, axis=-1) / lsb_size(levels)[..., None] - 1


def worst(values):
    return np.max(np.abs(values), axis=-1)


def tone_codes(samples=SAMPLES, cycles=TONE_CYCLES, bits=CODE_BITS):
    middle = ((1 << bits) - 1) / 2
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    return np.rint(middle + middle * np.sin(phase)).astype(int)


# current that changes state at each sample, from the bits that toggle and their weights
def switched_current(codes, weights):
    toggles = np.abs(np.diff(code_bits(codes), axis=0, prepend=code_bits(codes)[-1:]))
    return np.asarray(weights, dtype=float) @ toggles.T


# The converter holds each sample for a clock period, which weights the sampled spectrum by
# sinc(f/fclk), and every switched element adds its glitch as an impulse at the sample edge.
# The glitch impulses are given in the unit of the samples times one clock period.
def spectrum(samples, impulses):
    samples = np.asarray(samples, dtype=float)
    impulses = np.broadcast_to(np.asarray(impulses, dtype=float), samples.shape)
    count = samples.shape[-1]
    bins = np.arange(count // 2 + 1)
    hold = np.sinc(bins / count) * np.exp(-1j * np.pi * bins / count)
    return np.abs(np.fft.rfft(samples, axis=-1) * hold + np.fft.rfft(impulses, axis=-1))


def sfdr_dbc(samples, impulses, cycles=TONE_CYCLES):
    count = np.shape(samples)[-1]
    if not 0 < cycles < count // 2:
        raise LinearityError(f"a tone of {cycles} cycles does not fit below half of {count} samples")
    spectrum_of_tone = spectrum(samples, impulses)
    tone = spectrum_of_tone[..., cycles]
    spurs = np.delete(spectrum_of_tone[..., 1:], cycles - 1, axis=-1)
    return 20 * np.log10(tone / np.max(spurs, axis=-1))


# SFDR of a transfer curve driven by the full-scale tone, with a glitch per switched element of
# skew times its current, the skew given as a share of the clock period
def tone_sfdr(levels, weights, skew, cycles=TONE_CYCLES):
    levels = np.asarray(levels, dtype=float)
    codes = tone_codes(cycles=cycles, bits=int(np.log2(levels.shape[-1])))
    samples = levels[..., codes]
    impulses = skew * switched_current(codes, weights)
    return sfdr_dbc(samples, impulses, cycles)
