import math
from dataclasses import dataclass

import numpy as np

from agor.measure import db, noise_integral

CHARGE = 1.602176634e-19

BAND_LOW = 1e6
BAND_HIGH = 150e6

PULSE_EDGE = 1e-9
PULSE_WIDTH = 5e-9

SNR_CASE = "hi_amb20"
SNR_AMPLITUDE = 2e-6
SNR_STEP = 0.125e-9
SNR_COUNT = 2**18
SNR_START = 16e-6

# the unfiltered noise is integrated over the model's own grid, which must reach this far
FULL_GRID_TOP = 10e9

# frequencies handed to the channel at once, which bounds the model's nodal matrices
CHUNK = 2**14


# argument checks

def _number(value, name):
    if isinstance(value, (str, bytes, bool)) or value is None:
        raise ValueError(f"{name} is not a number: {value!r}")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite: {value!r}")
    return value


def positive(value, name):
    value = _number(value, name)
    if value <= 0:
        raise ValueError(f"{name} must be positive, got {value:g}")
    return value


def _integer(value, name, least):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if value < least:
        raise ValueError(f"{name} must be at least {least}, got {value}")
    return int(value)


def real_record(values, name, points=2):
    values = np.asarray(values)
    if values.ndim != 1 or values.size < points:
        raise ValueError(f"{name} is not a record of {points} samples or more")
    if values.dtype.kind not in "biuf":
        raise ValueError(f"{name} is not a record of real numbers")
    values = values.astype(float)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds NaN or infinity")
    return values


def _band(freq, low, high):
    low, high = _number(low, "lower band edge"), _number(high, "upper band edge")
    if not 0 < low < high:
        raise ValueError(f"band {low:g} to {high:g} Hz is empty")
    if freq[-1] < high:
        raise ValueError(f"sampling reaches {freq[-1]:g} Hz, below the upper band edge at {high:g} Hz")
    # ten bins below the lower edge place that edge to within a tenth of itself
    if freq[1] > low / 10:
        raise ValueError(f"record of {1 / freq[1]:g} s is too short for the {low:g} Hz band edge, "
                         f"which needs at least {10 / low:g} s")
    # edges are inclusive, with slack for the rounding of the bin frequencies
    return (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))


# the channel

def _evaluate(function, freq, name, kinds):
    parts = []
    for first in range(0, freq.size, CHUNK):
        part = freq[first:first + CHUNK]
        values = np.asarray(function(part))
        if values.shape != part.shape:
            raise ValueError(f"{name} gave shape {values.shape} for {part.size} frequencies")
        if values.dtype.kind not in kinds:
            raise ValueError(f"{name} gave values of type {values.dtype}")
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{name} holds NaN or infinity between {part[0]:g} and {part[-1]:g} Hz")
        parts.append(values)
    if not parts:
        return np.zeros(0)
    return np.concatenate(parts)


def transimpedance(channel, freq):
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    return _evaluate(channel.transimpedance, freq, "transimpedance", "biufc").astype(complex)


def own_noise(channel, freq):
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    density = _evaluate(channel.output_noise, freq, "output noise", "biuf").astype(float)
    if np.any(density < 0):
        raise ValueError("output noise density is negative")
    return density


def ambient(channel):
    current = _number(getattr(channel, "ambient_a", None), "ambient current")
    if current < 0:
        raise ValueError(f"ambient current is negative: {current:g} A")
    return current


def shot_noise(channel, freq):
    # photodiode shot noise at in, taken to out
    return 2 * CHARGE * ambient(channel) * np.abs(transimpedance(channel, freq)) ** 2


def output_density(channel, freq):
    return own_noise(channel, freq) + shot_noise(channel, freq)


def band_rms(channel, low=BAND_LOW, high=BAND_HIGH, points=2001):
    freq = np.geomspace(low, high, points)
    return noise_integral(freq, np.sqrt(output_density(channel, freq)), low, high)


# records

def band_pass(record, step, low=BAND_LOW, high=BAND_HIGH):
    record = real_record(record, "record")
    freq = np.fft.rfftfreq(record.size, positive(step, "time step"))
    keep = _band(freq, low, high)
    return np.fft.irfft(np.where(keep, np.fft.rfft(record), 0), record.size)


def pulse_record(count, step, starts, amplitudes, edge=PULSE_EDGE, width=PULSE_WIDTH):
    count = _integer(count, "sample count", 2)
    step = positive(step, "time step")
    edge, width = positive(edge, "pulse edge"), positive(width, "pulse width")
    if width < edge:
        raise ValueError(f"pulse width of {width:g} s at half height is shorter than its {edge:g} s edges")
    if edge < 2 * step:
        raise ValueError(f"pulse edge of {edge:g} s spans fewer than two samples of {step:g} s")
    starts = real_record(np.atleast_1d(starts), "pulse starts", points=1)
    amplitudes = real_record(np.atleast_1d(amplitudes), "pulse amplitudes", points=1)
    if starts.size != amplitudes.size:
        raise ValueError(f"{starts.size} pulse starts against {amplitudes.size} amplitudes")

    base = width + edge
    if np.any(np.diff(starts) < base):
        raise ValueError(f"pulses are out of order or closer than their {base:g} s base")
    if starts[0] < 0 or starts[-1] + base > (count - 1) * step:
        raise ValueError(f"pulses from {starts[0]:g} to {starts[-1] + base:g} s do not fit in the "
                         f"record of {(count - 1) * step:g} s")
    corners = (starts[:, None] + np.array([0, edge, width, base])).ravel()
    levels = (amplitudes[:, None] * np.array([0, 1, 1, 0])).ravel()
    return np.interp(np.arange(count) * step, corners, levels)


def _through(channel, current, step, band):
    freq = np.fft.rfftfreq(current.size, step)
    keep = np.ones(freq.size, dtype=bool) if band is None else _band(freq, *band)
    spectrum = np.zeros(freq.size, dtype=complex)
    spectrum[keep] = np.fft.rfft(current)[keep] * transimpedance(channel, freq[keep])
    return np.fft.irfft(spectrum, current.size)


def response(channel, current, step, band=None, wrap=1e-3):
    # with a band, only its bins are kept and the channel is asked for nothing else
    current = real_record(current, "current")
    step = positive(step, "time step")
    out = _through(channel, current, step, band)

    # the record followed by as many zeros must give the same output, or the response to
    # the end of the record is still running when it wraps onto the start
    padded = np.concatenate((current, np.zeros(current.size)))
    reference = _through(channel, padded, step, band)[:current.size]
    scale = float(np.max(np.abs(reference)))
    error = float(np.max(np.abs(out - reference)))
    if error > wrap * scale:
        raise ValueError(f"record of {current.size * step:g} s is too short: the response wraps around "
                         f"by {error / scale:.3g} of its peak, more than {wrap:g}")
    return out


def noise_record(density, count, step, seed):
    count = _integer(count, "sample count", 2)
    step = positive(step, "time step")
    # None would draw from the operating system, and the record would not repeat
    seed = _integer(seed, "seed", 0)
    size = count // 2 + 1
    density = real_record(density, "noise density", points=1)
    if density.size != size:
        raise ValueError(f"noise density has {density.size} points against the {size} frequencies "
                         f"of a record of {count} samples")
    if np.any(density < 0):
        raise ValueError("noise density is negative")

    # E|X|^2 = count S / (2 step) in every bin gives the one-sided density S
    generator = np.random.default_rng(seed)
    real, imaginary = generator.standard_normal((2, size))
    deviation = np.sqrt(density * count / (2 * step))
    spectrum = deviation * (real + 1j * imaginary) / math.sqrt(2)
    spectrum[0] = deviation[0] * real[0]
    if count % 2 == 0:
        spectrum[-1] = deviation[-1] * real[-1]
    return np.fft.irfft(spectrum, count)


def periodogram(record, step):
    record = real_record(record, "record")
    step = positive(step, "time step")
    density = 2 * step * np.abs(np.fft.rfft(record)) ** 2 / record.size
    density[0] /= 2
    if record.size % 2 == 0:
        density[-1] /= 2
    return np.fft.rfftfreq(record.size, step), density


def channel_noise(channel, count, step, seed, low=BAND_LOW, high=BAND_HIGH):
    # the density is asked for inside the band only, because the model's noise spectra
    # cover a limited range and the band filter removes everything outside anyway
    freq = np.fft.rfftfreq(_integer(count, "sample count", 2), positive(step, "time step"))
    keep = _band(freq, low, high)
    density = np.zeros(freq.size)
    density[keep] = output_density(channel, freq[keep])
    return freq, density, noise_record(density, count, step, seed)


# pulse over noise

def filtered_pulse(channel, amplitude, count=SNR_COUNT, step=SNR_STEP, start=SNR_START):
    current = pulse_record(count, step, [start], [amplitude])
    return response(channel, current, step, band=(BAND_LOW, BAND_HIGH))


def peak_of(record):
    # the largest excursion, with its sign as the polarity
    record = real_record(record, "record")
    index = int(np.argmax(np.abs(record)))
    if record[index] == 0:
        raise ValueError("record is zero throughout")
    return abs(float(record[index])), math.copysign(1.0, record[index]), index


@dataclass(frozen=True)
class Snr:
    snr_db: float
    peak: float
    rms: float
    rms_analytic: float
    freq: np.ndarray
    periodogram: np.ndarray
    density: np.ndarray


def pulse_snr(channel, amplitude, seed, count=SNR_COUNT, step=SNR_STEP, start=SNR_START):
    peak, _, _ = peak_of(filtered_pulse(channel, amplitude, count, step, start))
    freq, density, noise = channel_noise(channel, count, step, seed)
    filtered = band_pass(noise, step)
    rms = float(np.sqrt(np.mean(filtered ** 2)))
    if rms == 0:
        raise ValueError("channel has no noise in the band")
    _, measured = periodogram(noise, step)
    return Snr(float(db(peak / rms)), peak, rms, band_rms(channel), freq, measured, density)


def snr_db(channel, seed):
    name = getattr(channel, "name", None)
    if name != SNR_CASE:
        raise ValueError(f"the SNR is taken in case {SNR_CASE}, not {name!r}")
    return pulse_snr(channel, SNR_AMPLITUDE, seed)


# pulse over noise without a band filter

def noise_grid(channel):
    freq = getattr(getattr(channel, "noise", None), "freq", None)
    if freq is None:
        raise ValueError("channel has no noise grid")
    freq = real_record(freq, "noise grid")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("noise grid does not rise from above zero")
    if freq[-1] < FULL_GRID_TOP:
        raise ValueError(f"noise grid ends at {freq[-1]:g} Hz, short of {FULL_GRID_TOP:g} Hz")
    return freq


def full_rms(channel):
    freq = noise_grid(channel)
    return noise_integral(freq, np.sqrt(output_density(channel, freq)), freq[0], freq[-1])


@dataclass(frozen=True)
class FullSnr:
    snr_db: float
    peak: float
    rms: float
    low: float
    high: float


def full_pulse_snr(channel, amplitude, count=SNR_COUNT, step=SNR_STEP, start=SNR_START):
    current = pulse_record(count, step, [start], [amplitude])
    peak, _, _ = peak_of(response(channel, current, step))
    rms = full_rms(channel)
    if rms == 0:
        raise ValueError("channel has no noise on its grid")
    freq = noise_grid(channel)
    return FullSnr(float(db(peak / rms)), peak, rms, float(freq[0]), float(freq[-1]))


def snr_full_db(channel):
    name = getattr(channel, "name", None)
    if name != SNR_CASE:
        raise ValueError(f"the SNR is taken in case {SNR_CASE}, not {name!r}")
    return full_pulse_snr(channel, SNR_AMPLITUDE)
