import math

import numpy as np
import pytest

from agor import timing
from test_snr import Channel


class Gridded(Channel):
    # the test channel with the noise grid that the model's channels carry
    class noise:
        freq = np.geomspace(1e5, 1e10, 101)


def comparator(**change):
    values = dict(f_c=250e6, f_p=500e6, tau_b=16e-6, v_th=3e-3, v_hys=1.5e-3, t_d=1e-9, e_n=0.0)
    values.update(change)
    return timing.Comparator(**values)


# moments and Rice

def test_moments_of_flat_band():
    freq = np.linspace(1, 1e6, 200001)
    m0, m2 = timing.moments(freq, np.full(freq.size, 2e-12))
    assert m0 == pytest.approx(2e-12 * 1e6, rel=1e-5)
    assert m2 == pytest.approx(2e-12 * 1e18 / 3, rel=1e-5)


def test_rice_rate_of_flat_band():
    # zero crossings of band-limited white noise come at B / sqrt(3) a second
    band = 1e6
    m0, m2 = 1e-6 * band, 1e-6 * band ** 3 / 3
    assert timing.rice_rate(m0, m2, 0) == pytest.approx(band / math.sqrt(3))
    sigma = math.sqrt(m0)
    assert timing.rice_rate(m0, m2, 3 * sigma) == pytest.approx(band / math.sqrt(3) * math.exp(-4.5))


@pytest.mark.parametrize("freq, density, match", [
    ([1, 2, 3], [1, 1], "against"),
    ([0, 1, 2], [1, 1, 1], "rise"),
    ([2, 1, 3], [1, 1, 1], "rise"),
    ([1, 2, 3], [1, -1, 1], "negative"),
    ([1, 2, 3], [1, np.nan, 1], "NaN"),
])
def test_moments_reject_garbled_input(freq, density, match):
    with pytest.raises(ValueError, match=match):
        timing.moments(np.array(freq, dtype=float), np.array(density, dtype=float))


def test_rice_rate_needs_noise():
    with pytest.raises(timing.TimingError, match="positive"):
        timing.rice_rate(0, 1, 1e-3)


def test_normal_below_known_points():
    assert timing.normal_below(0) == pytest.approx(0.5)
    assert timing.normal_below(1.6448536) == pytest.approx(0.95, abs=1e-6)
    assert timing.normal_below(-2.3263479) == pytest.approx(0.01, abs=1e-6)


# the comparator's parameters

def test_comparator_from_raw_reads_every_parameter():
    raw = {"f_c": 2.5e8, "f_p": "5e8", "tau_b": 1.6e-5, "v_th": 3e-3, "v_hys": 1e-3, "t_d": 1e-9, "e_n": 1e-16}
    part = timing.comparator_from_raw(raw)
    assert part.f_p == 5e8
    assert part.v_th == 3e-3


@pytest.mark.parametrize("change, match", [
    ({"f_c": None}, "not a number"),
    ({"t_d": 0}, "positive"),
    ({"v_hys": -1e-3}, "negative"),
    ({"tau_b": math.inf}, "finite"),
    ({"extra": 1}, "unknown"),
])
def test_comparator_from_raw_rejects_garbled_parameters(change, match):
    raw = {"f_c": 2.5e8, "f_p": 5e8, "tau_b": 1.6e-5, "v_th": 3e-3, "v_hys": 1e-3, "t_d": 1e-9, "e_n": 1e-16}
    raw.update(change)
    with pytest.raises(timing.TimingError, match=match):
        timing.comparator_from_raw(raw)


def test_comparator_from_raw_names_what_is_missing():
    with pytest.raises(timing.TimingError, match="lacks t_d"):
        timing.comparator_from_raw({"f_c": 2.5e8, "f_p": 5e8, "tau_b": 1.6e-5, "v_th": 3e-3, "v_hys": 1e-3,
                                    "e_n": 0})


def test_response_is_baseline_high_pass_and_two_poles():
    part = comparator(f_c=1e8, f_p=1e9, tau_b=1e-5)
    corner = 1 / (2 * math.pi * 1e-5)
    assert abs(part.response([corner])[0]) == pytest.approx(1 / math.sqrt(2), rel=1e-2)
    assert abs(part.response([1e7])[0]) == pytest.approx(1 / math.sqrt(1.01 * 1.0001), rel=1e-3)
    assert abs(part.response([1e8])[0]) == pytest.approx(1 / math.sqrt(2 * 1.01), rel=1e-3)


# the decision

def test_false_rate_of_known_channel_falls_with_the_threshold():
    channel = Gridded()
    low, rms, _ = timing.false_rate(channel, comparator(v_th=1e-3))
    high, same, _ = timing.false_rate(channel, comparator(v_th=2e-3))
    assert same == rms
    assert high / low == pytest.approx(math.exp(-(4e-6 - 1e-6) / (2 * rms ** 2)))


def test_comparator_noise_adds_to_the_decision():
    channel = Gridded()
    _, quiet, _ = timing.false_rate(channel, comparator())
    _, noisy, _ = timing.false_rate(channel, comparator(e_n=1e-16))
    assert noisy > quiet


def test_detect_probability_of_a_large_pulse():
    channel = Gridded()
    probability, peak, rms = timing.detect_probability(channel, comparator(), amplitude=20e-6)
    # 2 kOhm and 20 uA: about 40 mV, far above 3 mV against a fraction of a millivolt of noise
    assert 35e-3 < peak < 40e-3
    assert probability == pytest.approx(1.0)
    assert rms < 1e-3


def test_detect_probability_at_the_threshold_is_a_half():
    channel = Gridded()
    peak = timing.pulse_peak(channel, comparator(), 2e-6)
    probability, _, _ = timing.detect_probability(channel, comparator(v_th=peak), amplitude=2e-6)
    assert probability == pytest.approx(0.5)


# edges

def test_edges_of_known_triangle():
    step = 1e-9
    record = np.zeros(200)
    record[50:61] = np.arange(11) * 1e-3        # up to 10 mV at sample 60
    record[61:71] = 10e-3 - np.arange(1, 11) * 1e-3
    rise, fall = timing.edges(record, step, [40e-9], 60e-9, 3.5e-3, 1e-3)
    assert rise[0] == pytest.approx(53.5e-9)
    assert fall[0] == pytest.approx(67.5e-9)


def test_edges_leave_nan_where_nothing_crosses():
    rise, fall = timing.edges(np.zeros(200), 1e-9, [40e-9, 100e-9], 50e-9, 1e-3, 0.5e-3)
    assert np.all(np.isnan(rise)) and np.all(np.isnan(fall))


def test_edges_reject_windows_outside_the_record():
    with pytest.raises(timing.TimingError, match="outside"):
        timing.edges(np.zeros(100), 1e-9, [80e-9], 40e-9, 1e-3, 0)


def test_walk_of_known_channel():
    channel = Gridded()
    amplitudes = [3e-6, 10e-6, 30e-6]
    result = timing.walk(channel, comparator(tau_b=2e-6), amplitudes, 20, seed=3, count=2**20, first=2e-6,
                         spacing=100e-9)
    assert np.all(result.missed == 0)
    assert np.all(np.diff(result.delay) < 0)
    assert np.all(np.diff(result.tot) > 0)
    assert result.corrected_walk < result.walk
