import math
from dataclasses import dataclass

import numpy as np

from agor import model, snr

# the comparator decides on 2 uA, 5 ns pulses on 20 uA of ambient, high range
DETECT_CASE = "hi_amb20"
DETECT_AMPLITUDE = 2e-6

# noise below the lowest bin is left out; the baseline filter removes it anyway
RICE_LOW_HZ = 1e5


# the comparator's parameters are read and checked as the model's are
TimingError = model.ModelError


@dataclass(frozen=True)
class Comparator:
    f_c: float        # Hz, input band limit
    f_p: float        # Hz, preamplifier's pole at the decision node
    tau_b: float      # s, baseline filter
    v_th: float       # V, threshold above the baseline at the working code
    v_hys: float      # V, hysteresis below the threshold
    t_d: float        # s, input crossing to stop's 50 %
    e_n: float        # V2/Hz, own noise referred to the input, white ahead of both poles

    def check(self, group="comparator"):
        for name in ("f_c", "f_p", "tau_b", "t_d"):
            if not getattr(self, name) > 0:
                raise TimingError(f"{group}.{name} must be positive, got {getattr(self, name):g}")
        for name in ("v_hys", "e_n"):
            if getattr(self, name) < 0:
                raise TimingError(f"{group}.{name} must not be negative, got {getattr(self, name):g}")

    def response(self, freq):
        # out minus its baseline, through the input's band limit
        s = 2j * math.pi * np.asarray(freq, dtype=float)
        return (self.tau_b * s / (1 + self.tau_b * s) / (1 + s / (2 * math.pi * self.f_c))
                / (1 + s / (2 * math.pi * self.f_p)))


def comparator_from_raw(raw, group="comparator"):
    return model.build_part(Comparator, group, raw)


class Decision:
    # the channel as the comparator's decision sees it, for the pulse and noise helpers in snr

    def __init__(self, channel, comparator):
        self.channel = channel
        self.comparator = comparator
        self.name = getattr(channel, "name", None)
        self.ambient_a = snr.ambient(channel)
        self.noise = getattr(channel, "noise", None)

    def transimpedance(self, freq):
        return snr.transimpedance(self.channel, freq) * self.comparator.response(freq)

    def output_noise(self, freq):
        # the channel's own noise and the comparator's; the ambient's shot noise is added by snr
        freq = np.asarray(freq, dtype=float)
        pole = 1 / (1 + (freq / self.comparator.f_c) ** 2) / (1 + (freq / self.comparator.f_p) ** 2)
        return (snr.own_noise(self.channel, freq) * np.abs(self.comparator.response(freq)) ** 2
                + self.comparator.e_n * pole)


# noise-triggered edges

def moments(freq, density):
    # zeroth and second moments of a one-sided density, V2 and V2 Hz2
    freq = snr.real_record(freq, "frequencies")
    density = snr.real_record(density, "density")
    if freq.size != density.size:
        raise TimingError(f"{density.size} density points against {freq.size} frequencies")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise TimingError("frequencies must rise from above zero")
    if np.any(density < 0):
        raise TimingError("density is negative")
    return float(np.trapezoid(density, freq)), float(np.trapezoid(freq ** 2 * density, freq))


def rice_rate(m0, m2, level):
    # upward crossings of level per second by Gaussian noise (Rice)
    if not (m0 > 0 and m2 > 0):
        raise TimingError(f"noise moments must be positive, got {m0:g} and {m2:g}")
    return math.sqrt(m2 / m0) * math.exp(-level ** 2 / (2 * m0))


def decision_grid(channel):
    grid = snr.noise_grid(channel)
    return grid[grid >= RICE_LOW_HZ]


def decision_noise(channel, comparator):
    decision = Decision(channel, comparator)
    freq = decision_grid(channel)
    return freq, snr.output_density(decision, freq)


def false_rate(channel, comparator):
    freq, density = decision_noise(channel, comparator)
    m0, m2 = moments(freq, density)
    return rice_rate(m0, m2, comparator.v_th), math.sqrt(m0), math.sqrt(m2 / m0)


# detection of a weak pulse

def normal_below(x):
    return 0.5 * (1 + math.erf(x / math.sqrt(2)))


def pulse_peak(channel, comparator, amplitude, count=snr.SNR_COUNT, step=snr.SNR_STEP, start=snr.SNR_START):
    decision = Decision(channel, comparator)
    current = snr.pulse_record(count, step, [start], [amplitude])
    peak, polarity, _ = snr.peak_of(snr.response(decision, current, step))
    if polarity < 0:
        raise TimingError("the pulse moves the decision downwards")
    return peak


def detect_probability(channel, comparator, amplitude=DETECT_AMPLITUDE):
    # chance that the decision stands above the threshold at the pulse's peak, a lower bound
    # on the chance that it crosses at all
    peak = pulse_peak(channel, comparator, amplitude)
    _, rms, _ = false_rate(channel, comparator)
    return normal_below((peak - comparator.v_th) / rms), peak, rms


# leading edge and time over threshold

def edges(record, step, starts, window, v_th, v_hys):
    # first upward crossing of v_th after each start and the next downward crossing of
    # v_th - v_hys, both interpolated between samples; nan where there is none in the window
    record = snr.real_record(record, "record")
    step, window = snr.positive(step, "time step"), snr.positive(window, "window")
    starts = snr.real_record(np.atleast_1d(starts), "pulse starts", points=1)
    if np.any(np.diff(starts) < window):
        raise TimingError(f"pulse starts are out of order or closer than the {window:g} s window")
    span = int(round(window / step))
    first = np.round(starts / step).astype(int)
    if first[0] < 0 or first[-1] + span >= record.size:
        raise TimingError(f"windows from {starts[0]:g} to {starts[-1] + window:g} s run outside the record")

    rise = np.full(starts.size, np.nan)
    fall = np.full(starts.size, np.nan)
    for index, begin in enumerate(first):
        part = record[begin:begin + span + 1]
        above = np.flatnonzero((part[:-1] < v_th) & (part[1:] >= v_th))
        if above.size == 0:
            continue
        k = above[0]
        rise[index] = (begin + k + (v_th - part[k]) / (part[k + 1] - part[k])) * step
        low = v_th - v_hys
        below = np.flatnonzero((part[k + 1:-1] >= low) & (part[k + 2:] < low))
        if below.size:
            j = k + 1 + below[0]
            fall[index] = (begin + j + (part[j] - low) / (part[j] - part[j + 1])) * step
    return rise, fall


@dataclass(frozen=True)
class Walk:
    amplitudes: np.ndarray
    delay: np.ndarray         # s, mean photocurrent 50 % to stop 50 % at each amplitude
    jitter: np.ndarray        # s, standard deviation of that delay
    tot: np.ndarray           # s, mean time over threshold
    corrected: np.ndarray     # s, mean delay left after the correction by time over threshold
    missed: np.ndarray        # pulses with no edge in their window
    walk: float               # s, spread of the mean delays
    corrected_walk: float     # s, spread after the correction


def walk(channel, comparator, amplitudes, pulses, seed, step=0.125e-9, count=2**22, spacing=250e-9,
         first=10e-6, window=40e-9):
    # a train of pulses at each amplitude through the channel and the comparator's input, with
    # seeded noise of the decision's density; the noiseless train is the correction's table
    amplitudes = snr.real_record(np.atleast_1d(amplitudes), "amplitudes", points=2)
    if np.any(np.diff(amplitudes) <= 0):
        raise TimingError("amplitudes must rise")
    decision = Decision(channel, comparator)
    starts = first + spacing * np.arange(pulses * amplitudes.size)
    current = snr.pulse_record(count, step, starts, np.repeat(amplitudes, pulses))
    clean = snr.response(decision, current, step)
    _, _, noise = snr.channel_noise(decision, count, step, seed, RICE_LOW_HZ, 0.5 / step)

    half = snr.PULSE_EDGE / 2
    rise0, fall0 = edges(clean, step, starts, window, comparator.v_th, comparator.v_hys)
    rise, fall = edges(clean + noise, step, starts, window, comparator.v_th, comparator.v_hys)
    delay0 = (rise0 - starts - half + comparator.t_d).reshape(amplitudes.size, pulses)[:, 0]
    tot0 = (fall0 - rise0).reshape(amplitudes.size, pulses)[:, 0]
    if np.any(~np.isfinite(delay0)) or np.any(~np.isfinite(tot0)):
        raise TimingError("a noiseless pulse does not cross the threshold and come back in its window")
    if np.any(np.diff(tot0) <= 0):
        raise TimingError("the noiseless time over threshold does not rise with the amplitude")

    delay = (rise - starts - half + comparator.t_d).reshape(amplitudes.size, pulses)
    tot = (fall - rise).reshape(amplitudes.size, pulses)
    corrected = delay - np.interp(tot, tot0, delay0)
    good = np.isfinite(delay) & np.isfinite(tot)
    missed = np.sum(~good, axis=1)
    mean = np.array([np.mean(row[keep]) if keep.any() else np.nan for row, keep in zip(delay, good)])
    jitter = np.array([np.std(row[keep], ddof=1) if keep.sum() > 1 else np.nan for row, keep in zip(delay, good)])
    mean_tot = np.array([np.mean(row[keep]) if keep.any() else np.nan for row, keep in zip(tot, good)])
    mean_corrected = np.array([np.mean(row[keep]) if keep.any() else np.nan
                               for row, keep in zip(corrected, good)])
    return Walk(amplitudes, mean, jitter, mean_tot, mean_corrected, missed,
                float(np.nanmax(mean) - np.nanmin(mean)),
                float(np.nanmax(mean_corrected) - np.nanmin(mean_corrected)))
