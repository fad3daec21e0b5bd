import math

import numpy as np
import pytest
from scipy import integrate, signal

import make_cases as cases
from agor import snr

# 16 us at 0.1 ns, so the bins are 62.5 kHz apart and both band edges fall on a bin
STEP = 0.1e-9
COUNT = 160000
BIN = 1 / (COUNT * STEP)
EDGE_LOW, EDGE_HIGH = 16, 2400


class Channel:
    # single pole, white output noise
    def __init__(self, resistance=2e3, pole=300e6, white=1e-16, ambient_a=20e-6, name="hi_amb20"):
        self.resistance, self.pole, self.white = resistance, pole, white
        self.ambient_a, self.name = ambient_a, name

    def transimpedance(self, freq):
        return self.resistance / (1 + 1j * np.asarray(freq) / self.pole)

    def output_noise(self, freq):
        return np.full(np.shape(freq), self.white)


class Broken(Channel):
    def __init__(self, z=None, noise=None, **keywords):
        super().__init__(**keywords)
        self.z, self.noise = z, noise

    def transimpedance(self, freq):
        return super().transimpedance(freq) if self.z is None else self.z(np.asarray(freq))

    def output_noise(self, freq):
        return super().output_noise(freq) if self.noise is None else self.noise(np.asarray(freq))


def tone(index, phase):
    return np.cos(2 * np.pi * index * BIN * np.arange(COUNT) * STEP + phase)


def pole_power(white, pole, low, high):
    # integral of white / (1 + (f / pole)^2) from low to high
    return white * pole * (math.atan(high / pole) - math.atan(low / pole))


def filtered_exact(time, amplitude, start, resistance, pole, low=snr.BAND_LOW, high=snr.BAND_HIGH):
    # the trapezoid's Fourier transform through the pole, integrated over the band only
    width, edge = snr.PULSE_WIDTH, snr.PULSE_EDGE
    centre = start + (width + edge) / 2

    def integrand(freq):
        spectrum = amplitude * width * np.sinc(freq * width) * np.sinc(freq * edge)
        spectrum = spectrum * resistance / (1 + 1j * freq / pole)
        return 2 * (spectrum * np.exp(2j * np.pi * freq * (time - centre))).real

    return integrate.quad(integrand, low, high, limit=400, epsabs=0, epsrel=1e-10)[0]


# band filter

def test_band_pass_keeps_the_band_and_its_edges():
    inside = [EDGE_LOW, EDGE_LOW + 1, 1200, EDGE_HIGH - 1, EDGE_HIGH]
    outside = [1, EDGE_LOW - 1, EDGE_HIGH + 1, 4000]
    record = 0.7 + sum(tone(index, 0.1 * index) for index in inside + outside)
    expected = sum(tone(index, 0.1 * index) for index in inside)
    assert np.max(np.abs(snr.band_pass(record, STEP) - expected)) < 1e-9


def test_band_pass_of_white_noise_keeps_the_band_power():
    density = np.full(COUNT // 2 + 1, 4e-16)
    record = snr.noise_record(density, COUNT, STEP, 3)
    filtered = snr.band_pass(record, STEP)
    kept = np.count_nonzero(np.abs(np.fft.rfft(filtered)) > 1e-12 * np.abs(np.fft.rfft(record)).max())
    assert kept == EDGE_HIGH - EDGE_LOW + 1


@pytest.mark.parametrize("record, step, match", [
    (np.ones(COUNT), 0.0, "positive"),
    (np.ones(COUNT), -STEP, "positive"),
    (np.ones(COUNT), np.nan, "finite"),
    (np.ones(COUNT), "1e-10", "number"),
    (np.ones(50000), STEP, "too short"),
    (np.ones(COUNT // 40), 4e-9, "upper band edge"),
    (np.array([1.0, np.nan] * (COUNT // 2)), STEP, "NaN"),
    (np.ones(COUNT, dtype=complex), STEP, "real"),
    (np.ones((2, COUNT)), STEP, "record"),
    (np.array([]), STEP, "record"),
])
def test_band_pass_rejects_garbled_input(record, step, match):
    with pytest.raises(ValueError, match=match):
        snr.band_pass(record, step)


def test_band_pass_rejects_swapped_edges():
    with pytest.raises(ValueError, match="empty"):
        snr.band_pass(np.ones(COUNT), STEP, low=snr.BAND_HIGH, high=snr.BAND_LOW)


# pulse

def test_pulse_is_the_trapezoid():
    time = np.arange(COUNT) * STEP
    record = snr.pulse_record(COUNT, STEP, [2e-6, 3e-6], [2e-6, -5e-6])
    first, _ = cases.rc_pulse(time, 2e-6, 5e-9, 1e-9, 1e-9)
    second, _ = cases.rc_pulse(time, 3e-6, 5e-9, 1e-9, 1e-9)
    assert np.max(np.abs(record - (2e-6 * first - 5e-6 * second))) < 1e-15
    assert np.sum(record) * STEP == pytest.approx(-3e-6 * 5e-9, rel=1e-6)


def test_pulse_width_at_half_height():
    record = snr.pulse_record(COUNT, 0.01e-9, [1e-6], [1.0])[:120000]
    above = np.nonzero(record >= 0.5 - 1e-9)[0]
    assert (above[-1] - above[0]) * 0.01e-9 == pytest.approx(5e-9, abs=0.011e-9)
    rising = np.nonzero((record > 0.1) & (record < 0.9) & (np.arange(record.size) < above[0] + 50))[0]
    assert (rising.size + 1) * 0.01e-9 == pytest.approx(0.8e-9, abs=0.011e-9)


@pytest.mark.parametrize("keywords, match", [
    (dict(starts=[1e-6, 1.004e-6], amplitudes=[1.0, 1.0]), "closer"),
    (dict(starts=[2e-6, 1e-6], amplitudes=[1.0, 1.0]), "order"),
    (dict(starts=[-1e-9], amplitudes=[1.0]), "do not fit"),
    (dict(starts=[15.999e-6], amplitudes=[1.0]), "do not fit"),
    (dict(starts=[1e-6], amplitudes=[1.0, 2.0]), "against"),
    (dict(starts=[1e-6], amplitudes=[np.nan]), "NaN"),
    (dict(starts=[], amplitudes=[]), "record"),
    (dict(starts=[1e-6], amplitudes=[1.0], width=0.5e-9), "shorter"),
    (dict(starts=[1e-6], amplitudes=[1.0], edge=0.15e-9), "two samples"),
])
def test_pulse_rejects_garbled_input(keywords, match):
    with pytest.raises(ValueError, match=match):
        snr.pulse_record(COUNT, STEP, **keywords)


# response

@pytest.mark.parametrize("resistance, pole", [(2e3, 300e6), (-500.0, 80e6)])
def test_response_of_a_single_pole(resistance, pole):
    # the sampled corners of the trapezoid cost an error that goes with the square of the
    # step, 1.7e-3 of the peak at 0.1 ns, so this one runs at half the step
    step, count = STEP / 2, 2 * COUNT
    time = np.arange(count) * step
    current = snr.pulse_record(count, step, [2e-6], [3e-6])
    out = snr.response(Channel(resistance, pole), current, step)
    _, unit = cases.rc_pulse(time, 2e-6, 5e-9, 1e-9, 1 / (2 * math.pi * pole))
    expected = resistance * 3e-6 * unit
    assert np.max(np.abs(out - expected)) < 1e-3 * np.max(np.abs(expected))


def test_response_in_the_band_is_the_filtered_response():
    channel = Channel()
    current = snr.pulse_record(COUNT, STEP, [8e-6], [2e-6])
    whole = snr.band_pass(snr.response(channel, current, STEP), STEP)
    banded = snr.response(channel, current, STEP, band=(snr.BAND_LOW, snr.BAND_HIGH))
    assert np.max(np.abs(whole - banded)) < 1e-9 * np.max(np.abs(banded))


@pytest.mark.parametrize("resistance, pole", [(2e3, 300e6), (-2e3, 300e6), (500.0, 60e6)])
def test_filtered_peak_of_a_single_pole(resistance, pole):
    out = snr.filtered_pulse(Channel(resistance, pole), 2e-6, COUNT, STEP, 8e-6)
    peak, polarity, index = snr.peak_of(out)
    assert polarity == math.copysign(1.0, resistance)
    for offset in (0, -30, 25):
        time = (index + offset) * STEP
        exact = filtered_exact(time, 2e-6, 8e-6, resistance, pole)
        assert out[index + offset] == pytest.approx(exact, abs=2e-3 * peak)
    assert polarity * peak == pytest.approx(filtered_exact(index * STEP, 2e-6, 8e-6, resistance, pole), rel=2e-3)
    assert 8e-6 < index * STEP < 8e-6 + 10e-9


def test_response_too_short_for_a_slow_pole_raises():
    current = snr.pulse_record(COUNT, STEP, [2e-6], [1e-6])
    with pytest.raises(ValueError, match="too short"):
        snr.response(Channel(pole=50e3), current, STEP)


def test_response_long_enough_for_a_slow_pole():
    count = 2**20
    time = np.arange(count) * STEP
    current = snr.pulse_record(count, STEP, [2e-6], [1e-6])
    out = snr.response(Channel(pole=50e3), current, STEP)
    _, unit = cases.rc_pulse(time, 2e-6, 5e-9, 1e-9, 1 / (2 * math.pi * 50e3))
    assert np.max(np.abs(out - 2e3 * 1e-6 * unit)) < 1e-3 * np.max(np.abs(out))


@pytest.mark.parametrize("z, match", [
    (lambda freq: np.where(freq > 1e8, np.nan, 2e3), "NaN"),
    (lambda freq: np.full(freq.size + 1, 2e3), "shape"),
    (lambda freq: np.full(freq.shape, "2e3"), "type"),
])
def test_response_rejects_a_garbled_channel(z, match):
    current = snr.pulse_record(COUNT, STEP, [2e-6], [1e-6])
    with pytest.raises(ValueError, match=match):
        snr.response(Broken(z=z), current, STEP)


# noise

def white_record(seed, density=4e-16):
    return snr.noise_record(np.full(COUNT // 2 + 1, density), COUNT, STEP, seed)


def test_white_noise_has_its_rms():
    record = white_record(5)
    assert np.sqrt(np.mean(record ** 2)) == pytest.approx(math.sqrt(4e-16 / (2 * STEP)), rel=0.01)
    in_band = np.sqrt(np.mean(snr.band_pass(record, STEP) ** 2))
    assert in_band == pytest.approx(math.sqrt(4e-16 * (snr.BAND_HIGH - snr.BAND_LOW)), rel=0.04)


def test_shaped_noise_has_its_rms():
    freq = np.fft.rfftfreq(COUNT, STEP)
    density = 3e-16 / (1 + (freq / 20e6) ** 2)
    record = snr.band_pass(snr.noise_record(density, COUNT, STEP, 11), STEP)
    exact = math.sqrt(pole_power(3e-16, 20e6, snr.BAND_LOW, snr.BAND_HIGH))
    assert np.sqrt(np.mean(record ** 2)) == pytest.approx(exact, rel=0.04)


def test_periodogram_of_white_noise():
    record = white_record(7)
    freq, density = snr.periodogram(record, STEP)
    reference_freq, reference = signal.periodogram(record, fs=1 / STEP, window="boxcar", detrend=False)
    assert freq == pytest.approx(reference_freq, rel=1e-12)
    assert density == pytest.approx(reference, rel=1e-9, abs=1e-30)
    band = (freq >= snr.BAND_LOW) & (freq <= snr.BAND_HIGH)
    assert np.mean(density[band]) == pytest.approx(4e-16, rel=0.05)


def test_same_seed_same_record():
    assert np.array_equal(white_record(42), white_record(42))
    first, other = white_record(42), white_record(43)
    assert np.sqrt(np.mean((first - other) ** 2)) > 0.5 * np.sqrt(np.mean(first ** 2))


@pytest.mark.parametrize("density, count, seed, match", [
    (np.full(COUNT // 2 + 1, -1e-16), COUNT, 1, "negative"),
    (np.concatenate(([np.nan], np.full(COUNT // 2, 1e-16))), COUNT, 1, "NaN"),
    (np.full(COUNT // 2, 1e-16), COUNT, 1, "against"),
    (np.full(COUNT // 2 + 2, 1e-16), COUNT, 1, "against"),
    (np.full(COUNT // 2 + 1, 1e-16), 1, 1, "at least"),
    (np.full(COUNT // 2 + 1, 1e-16), float(COUNT), 1, "integer"),
    (np.full(COUNT // 2 + 1, 1e-16), COUNT, None, "integer"),
    (np.full(COUNT // 2 + 1, 1e-16), COUNT, -1, "at least"),
    (np.full(COUNT // 2 + 1, 1e-16), COUNT, 1.5, "integer"),
])
def test_noise_rejects_garbled_input(density, count, seed, match):
    with pytest.raises(ValueError, match=match):
        snr.noise_record(density, count, STEP, seed)


def test_shot_noise_of_the_ambient():
    channel = Channel(resistance=2e3, pole=300e6, ambient_a=20e-6)
    freq = np.array([1e6, 3e7, 1.5e8])
    exact = 2 * 1.602176634e-19 * 20e-6 * 2e3 ** 2 / (1 + (freq / 300e6) ** 2)
    assert snr.shot_noise(channel, freq) == pytest.approx(exact, rel=1e-12)
    assert snr.output_density(channel, freq) == pytest.approx(exact + 1e-16, rel=1e-12)
    assert np.all(snr.shot_noise(Channel(ambient_a=0.0), freq) == 0)


@pytest.mark.parametrize("ambient_a", [-1e-6, np.nan, None, "20e-6"])
def test_shot_noise_rejects_garbled_ambient(ambient_a):
    with pytest.raises(ValueError, match="ambient"):
        snr.shot_noise(Channel(ambient_a=ambient_a), np.array([1e6]))


@pytest.mark.parametrize("noise, match", [
    (lambda freq: np.full(freq.shape, -1e-16), "negative"),
    (lambda freq: np.where(freq > 1e8, np.inf, 1e-16), "NaN"),
    (lambda freq: np.full(freq.shape, 1e-16 + 0j), "type"),
])
def test_noise_rejects_a_garbled_channel(noise, match):
    with pytest.raises(ValueError, match=match):
        snr.channel_noise(Broken(noise=noise), COUNT, STEP, 1)


# signal to noise

def test_snr_of_a_single_pole_channel():
    resistance, pole, white, ambient_a = 2e3, 300e6, 1e-16, 20e-6
    result = snr.snr_db(Channel(resistance, pole, white, ambient_a), 1)

    shot = 2 * 1.602176634e-19 * ambient_a * resistance ** 2
    exact_rms = math.sqrt(white * (snr.BAND_HIGH - snr.BAND_LOW)
                          + pole_power(shot, pole, snr.BAND_LOW, snr.BAND_HIGH))
    assert result.rms_analytic == pytest.approx(exact_rms, rel=1e-5)
    assert result.rms == pytest.approx(exact_rms, rel=0.03)

    peak_time = snr.SNR_START + np.arange(0, 10e-9, 0.02e-9)
    exact_peak = max(filtered_exact(time, 2e-6, snr.SNR_START, resistance, pole) for time in peak_time)
    assert result.peak == pytest.approx(exact_peak, rel=2e-3)
    assert result.snr_db == pytest.approx(20 * math.log10(result.peak / result.rms), abs=1e-12)
    assert result.snr_db == pytest.approx(20 * math.log10(exact_peak / exact_rms), abs=0.3)

    band = result.density > 0
    assert np.mean(result.periodogram[band]) == pytest.approx(np.mean(result.density[band]), rel=0.03)
    assert np.all(result.periodogram[~band] < 1e-12 * np.max(result.periodogram))


def test_snr_repeats_with_its_seed():
    first, again, other = (snr.snr_db(Channel(), seed) for seed in (4, 4, 5))
    assert first.snr_db == again.snr_db
    assert np.array_equal(first.periodogram, again.periodogram)
    assert first.rms != other.rms


def test_snr_of_a_louder_channel_is_lower():
    quiet, loud = (snr.snr_db(Channel(white=white, ambient_a=0.0), 1) for white in (1e-16, 4e-16))
    assert quiet.snr_db - loud.snr_db == pytest.approx(20 * math.log10(2), abs=0.3)


@pytest.mark.parametrize("channel, seed, match", [
    (Channel(name="hi"), 1, "hi_amb20"),
    (Channel(), None, "seed"),
    (Channel(white=0.0, ambient_a=0.0), 1, "no noise"),
    (Broken(noise=lambda freq: np.full(freq.shape, np.nan)), 1, "NaN"),
])
def test_snr_rejects_garbled_input(channel, seed, match):
    with pytest.raises(ValueError, match=match):
        snr.snr_db(channel, seed)


# signal to noise without a band filter

class Grid:
    def __init__(self, freq):
        self.freq = freq


class Full(Channel):
    def __init__(self, grid=(1e5, 1e10), **keywords):
        super().__init__(**keywords)
        self.noise = Grid(np.logspace(math.log10(grid[0]), math.log10(grid[1]), 401))


def trapezoid_through_pole(time, amplitude, start, resistance, pole):
    # the trapezoid as four ramps, each through the pole
    tau = 1 / (2 * math.pi * pole)
    edge, width = snr.PULSE_EDGE, snr.PULSE_WIDTH

    def ramp(x):
        x = np.maximum(x, 0.0)
        return x - tau * (1 - np.exp(-x / tau))

    x = time - start
    return resistance * amplitude / edge * (ramp(x) - ramp(x - edge) - ramp(x - width) + ramp(x - width - edge))


@pytest.mark.parametrize("resistance, pole", [(2e3, 300e6), (500.0, 800e6)])
def test_full_snr_of_a_single_pole_channel(resistance, pole):
    white, ambient_a = 1e-16, 20e-6
    result = snr.snr_full_db(Full(resistance=resistance, pole=pole, white=white, ambient_a=ambient_a))

    shot = 2 * 1.602176634e-19 * ambient_a * resistance ** 2
    exact_rms = math.sqrt(white * (1e10 - 1e5) + pole_power(shot, pole, 1e5, 1e10))
    assert result.rms == pytest.approx(exact_rms, rel=1e-4)
    assert (result.low, result.high) == pytest.approx((1e5, 1e10), rel=1e-12)

    time = snr.SNR_START + np.arange(0, 20e-9, 0.001e-9)
    exact_peak = float(np.max(trapezoid_through_pole(time, 2e-6, snr.SNR_START, resistance, pole)))
    # the sampled trapezoid, read as a band-limited record, rings a little at its corners
    assert result.peak == pytest.approx(exact_peak, rel=4e-3)
    assert result.snr_db == pytest.approx(20 * math.log10(exact_peak / exact_rms), abs=0.04)


def test_full_snr_lies_below_the_banded_one():
    channel = Full()
    full, banded = snr.snr_full_db(channel), snr.snr_db(channel, 1)
    assert full.rms > 5 * banded.rms_analytic
    assert full.snr_db < banded.snr_db - 10


@pytest.mark.parametrize("channel, match", [
    (Full(grid=(1e5, 5e9)), "short of 1e\\+10 Hz"),
    (Channel(), "no noise grid"),
    (Full(name="hi"), "hi_amb20"),
    (Full(white=0.0, ambient_a=0.0), "no noise"),
    (Broken(noise=lambda freq: np.full(freq.shape, np.nan)), "no noise grid"),
])
def test_full_snr_rejects_garbled_input(channel, match):
    with pytest.raises(ValueError, match=match):
        snr.snr_full_db(channel)


def test_full_snr_rejects_a_grid_that_falls():
    channel = Full()
    channel.noise.freq = channel.noise.freq[::-1]
    with pytest.raises(ValueError, match="does not rise"):
        snr.snr_full_db(channel)
