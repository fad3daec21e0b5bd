import math

import numpy as np
import pytest
from scipy.optimize import brentq

import make_cases as cases
from agor import measure
from agor.measure import Pulse


def rc(freq, resistance, capacitance):
    return resistance / (1 + 2j * np.pi * freq * resistance * capacitance)


def second_order_bandwidth(gain, f0, q, ref):
    # |H|^2 = gain^2 / ((1 - x)^2 + x / q^2) with x = (f / f0)^2, solved for |H| = ref / sqrt(2)
    b = 1 / q**2 - 2
    c = 1 - 2 * gain**2 / ref**2
    x = (-b + math.sqrt(b * b - 4 * c)) / 2
    return f0 * math.sqrt(x)


def two_pole_crossover(gain, p1, p2):
    # (1 + x / p1^2)(1 + x / p2^2) = gain^2 with x = f^2
    a = 1 / (p1 * p2) ** 2
    b = 1 / p1**2 + 1 / p2**2
    c = 1 - gain**2
    x = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    return math.sqrt(x)


def three_pole(freq, gain, poles):
    t = np.full(freq.size, gain, dtype=complex)
    for pole in poles:
        t = t / (1 + 1j * freq / pole)
    return t


def three_pole_margin(gain, poles):
    def magnitude(f):
        return gain / math.prod(math.hypot(1, f / pole) for pole in poles)

    crossover = brentq(lambda f: magnitude(f) - 1, poles[0], 1e13, xtol=1e-6, rtol=1e-14)
    return 180 - sum(math.degrees(math.atan(crossover / pole)) for pole in poles), crossover


def ramp_area(x, tau):
    x = np.maximum(x, 0.0)
    return x * x / 2 - tau * x + tau * tau * (1 - np.exp(-x / tau))


def rc_pulse_mean(start, width, edge, tau, a, b):
    # mean of the first-order response to a unit trapezoid over [a, b]
    fall = start + width

    def area(t):
        return (ramp_area(t - start, tau) - ramp_area(t - start - edge, tau)
                - ramp_area(t - fall, tau) + ramp_area(t - fall - edge, tau)) / edge

    return (area(b) - area(a)) / (b - a)


# midband

def test_midband_on_grid_point():
    freq = cases.decade_grid(1e4, 1e9, 10)
    z = rc(freq, 1e3, 1e-12)
    magnitude, magnitude_db = measure.midband(freq, z, 1e6)
    exact = 1e3 / math.sqrt(1 + (2 * math.pi * 1e6 * 1e-9) ** 2)
    assert magnitude == pytest.approx(exact, rel=1e-12)
    assert magnitude_db == pytest.approx(20 * math.log10(exact), abs=1e-9)


def test_midband_between_points_is_log_log():
    freq = np.array([3e5, 2e6, 9e6])
    z = 1e9 / freq
    magnitude, magnitude_db = measure.midband(freq, z, 1e6)
    assert magnitude == pytest.approx(1e3, rel=1e-12)
    assert magnitude_db == pytest.approx(60.0, abs=1e-9)


def test_midband_outside_data_raises():
    freq = cases.decade_grid(2e6, 1e9, 10)
    with pytest.raises(ValueError, match="outside"):
        measure.midband(freq, rc(freq, 1e3, 1e-12), 1e6)


# bandwidth

def test_bandwidth_of_rc():
    freq = cases.decade_grid(1e4, 1e11, 50)
    resistance, capacitance = 1e3, 1e-12
    z = rc(freq, resistance, capacitance)
    ref, _ = measure.midband(freq, z, 1e6)
    pole = 1 / (2 * math.pi * resistance * capacitance)
    exact = pole * math.sqrt(1 + 2 * (1e6 / pole) ** 2)
    assert measure.bandwidth_3db(freq, z, ref) == pytest.approx(exact, rel=1e-3)
    assert measure.bandwidth_3db(freq, z, ref) == pytest.approx(pole, rel=2e-3)


@pytest.mark.parametrize("q", [0.5, 0.9, 1.5])
def test_bandwidth_of_second_order(q):
    freq = cases.decade_grid(1e4, 1e11, 40)
    z = cases.second_order(freq, 2e3, 300e6, q)
    ref, _ = measure.midband(freq, z, 1e6)
    exact = second_order_bandwidth(2e3, 300e6, q, ref)
    assert measure.bandwidth_3db(freq, z, ref) == pytest.approx(exact, rel=2e-3)


def test_bandwidth_ignores_the_lower_corner():
    freq = cases.decade_grid(1e2, 1e11, 50)
    low, high = 10e3, 100e6
    s = 1j * freq
    z = 1e3 * (s / low) / (1 + s / low) / (1 + s / high)

    def magnitude(f):
        return 1e3 * (f / low) / math.sqrt(1 + (f / low) ** 2) / math.sqrt(1 + (f / high) ** 2)

    ref = magnitude(1e6)
    exact = brentq(lambda f: magnitude(f) - ref / math.sqrt(2), 1e6, 1e10)
    assert measure.bandwidth_3db(freq, z, ref) == pytest.approx(exact, rel=1e-3)


def test_bandwidth_never_falling_raises():
    freq = cases.decade_grid(1e4, 1e9, 10)
    z = np.full(freq.size, 100.0 + 0j)
    with pytest.raises(ValueError, match="never falls"):
        measure.bandwidth_3db(freq, z, 100.0)


def test_bandwidth_below_reference_at_midband_raises():
    freq = cases.decade_grid(1e4, 1e9, 10)
    with pytest.raises(ValueError, match="already"):
        measure.bandwidth_3db(freq, rc(freq, 1e3, 1e-12), 1e4)


# peaking

@pytest.mark.parametrize("q", [0.9, 1.2, 2.0])
def test_peaking_of_second_order(q):
    freq = cases.decade_grid(1e4, 1e11, 100)
    z = cases.second_order(freq, 2e3, 300e6, q)
    ref, _ = measure.midband(freq, z, 1e6)
    peak = 2e3 * q / math.sqrt(1 - 1 / (4 * q * q))
    assert measure.peaking_db(freq, z, ref) == pytest.approx(20 * math.log10(peak / ref), abs=0.005)


@pytest.mark.parametrize("q", [0.5, 1 / math.sqrt(2)])
def test_peaking_is_zero_without_rise(q):
    freq = cases.decade_grid(1e4, 1e11, 20)
    z = cases.second_order(freq, 2e3, 300e6, q)
    ref, _ = measure.midband(freq, z, 1e6)
    assert measure.peaking_db(freq, z, ref) == pytest.approx(0.0, abs=1e-6)


def test_peaking_is_zero_below_a_higher_reference():
    freq = cases.decade_grid(1e4, 1e11, 20)
    z = cases.second_order(freq, 2e3, 300e6, 0.9)
    assert measure.peaking_db(freq, z, 4e3) == 0.0


def test_peaking_below_midband_is_ignored():
    freq = cases.decade_grid(1e3, 1e9, 20)
    z = cases.second_order(freq, 1.0, 1e5, 5.0)
    ref, _ = measure.midband(freq, z, 1e6)
    assert measure.peaking_db(freq, z, ref) == 0.0


def test_peaking_with_an_exact_zero_above_midband():
    freq = cases.decade_grid(1e4, 1e11, 100)
    z = cases.second_order(freq, 2e3, 300e6, 1.2)
    ref, _ = measure.midband(freq, z, 1e6)
    notch = int(np.searchsorted(freq, 5e9))
    z[notch] = 0
    peak = 2e3 * 1.2 / math.sqrt(1 - 1 / (4 * 1.2 * 1.2))
    assert measure.peaking_db(freq, z, ref) == pytest.approx(20 * math.log10(peak / ref), abs=0.005)


def test_peaking_of_a_response_zero_just_above_midband():
    freq = cases.decade_grid(1e4, 1e9, 10)
    z = np.where(freq > 1e6, 0.0, 1e3).astype(complex)
    assert measure.peaking_db(freq, z, 1e3) == 0.0


@pytest.mark.parametrize("value", [np.nan, np.inf, -np.inf, complex(np.nan, 1.0)])
def test_peaking_rejects_a_sample_that_is_not_finite(value):
    freq = cases.decade_grid(1e4, 1e11, 20)
    z = cases.second_order(freq, 2e3, 300e6, 1.2)
    z[int(np.searchsorted(freq, 1e8))] = value
    with pytest.raises(ValueError, match="NaN or infinity"):
        measure.peaking_db(freq, z, 2e3)


@pytest.mark.parametrize("freq, z, ref", [
    ([], [], 2e3),
    ([1e5, 1e6, 1e7], None, 2e3),
    ([1e5, 1e6, 1e7], ["2e3", "2e3", "x"], 2e3),
    ([1e5, 1e6, 1e7], [2e3, 2e3], 2e3),
    ([1e5, 1e6, 1e7], [2e3, 2e3, 2e3], np.nan),
    ([1e5, 1e6, 1e7], [2e3, 2e3, 2e3], np.inf),
    ([1e5, 1e6, 1e7], [2e3, 2e3, 2e3], "2e3"),
    ([1e5, 1e6, 1e7], [2e3, 2e3, 2e3], 0.0),
])
def test_peaking_rejects_missing_or_garbled_input(freq, z, ref):
    with pytest.raises(ValueError):
        measure.peaking_db(np.array(freq, dtype=float), z, ref)


# phase margin

@pytest.mark.parametrize("gain, p1, p2", [(30.0, 20e6, 600e6), (10.0, 50e6, 1.5e9), (1e3, 1e5, 1e8)])
def test_phase_margin_of_two_pole_loop(gain, p1, p2):
    freq = cases.decade_grid(1e3, 1e12, 50)
    t = cases.two_pole(freq, gain, p1, p2)
    crossover = two_pole_crossover(gain, p1, p2)
    exact = 180 - math.degrees(math.atan(crossover / p1) + math.atan(crossover / p2))
    margin, found = measure.phase_margin(freq, t)
    assert margin == pytest.approx(exact, abs=0.05)
    assert found == pytest.approx(crossover, rel=1e-3)


def test_phase_margin_starting_above_the_first_pole():
    freq = cases.decade_grid(40.0, 1e8, 20)
    t = cases.two_pole(freq, 1e4, 4.0, 400e3)
    crossover = two_pole_crossover(1e4, 4.0, 400e3)
    exact = 180 - math.degrees(math.atan(crossover / 4.0) + math.atan(crossover / 400e3))
    margin, found = measure.phase_margin(freq, t)
    assert margin == pytest.approx(exact, abs=0.1)
    assert found == pytest.approx(crossover, rel=2e-3)


def test_phase_margin_unwraps_past_180():
    freq = cases.decade_grid(1e3, 1e11, 50)
    gain, pole = 100.0, 1e6
    t = gain / (1 + 1j * freq / pole) ** 3
    crossover = pole * math.sqrt(gain ** (2 / 3) - 1)
    exact = 180 - 3 * math.degrees(math.atan(crossover / pole))
    margin, found = measure.phase_margin(freq, t)
    assert exact < 0
    assert margin == pytest.approx(exact, abs=0.1)
    assert found == pytest.approx(crossover, rel=1e-3)


def test_phase_margin_rejects_negated_return_ratio():
    freq = cases.decade_grid(1e3, 1e11, 20)
    with pytest.raises(ValueError, match="sign"):
        measure.phase_margin(freq, -cases.two_pole(freq, 30.0, 20e6, 600e6))


def test_phase_margin_below_unity_at_start_raises():
    freq = cases.decade_grid(1e3, 1e11, 20)
    with pytest.raises(ValueError, match="below 1"):
        measure.phase_margin(freq, cases.two_pole(freq, 0.5, 20e6, 600e6))


@pytest.mark.parametrize("gain, poles", [(1e4, (100.0, 1.2e6, 300e6)), (2e4, (100.0, 5e6, 200e6))])
def test_phase_margin_with_the_dominant_pole_below_the_sweep(gain, poles):
    freq = cases.decade_grid(1e5, 1e11, 40)
    t = three_pole(freq, gain, poles)
    exact, crossover = three_pole_margin(gain, poles)
    assert t[0].real < 0
    margin, found = measure.phase_margin(freq, t)
    assert margin == pytest.approx(exact, abs=0.05)
    assert found == pytest.approx(crossover, rel=1e-3)


def test_phase_margin_rejects_negated_loop_with_the_dominant_pole_below_the_sweep():
    freq = cases.decade_grid(1e5, 1e11, 40)
    t = -three_pole(freq, 1e4, (100.0, 1.2e6, 300e6))
    assert abs(math.degrees(np.angle(t[0]))) < 90
    with pytest.raises(ValueError, match="sign"):
        measure.phase_margin(freq, t)


def test_phase_margin_below_unity_past_the_dominant_pole_raises():
    freq = cases.decade_grid(1e5, 1e11, 40)
    with pytest.raises(ValueError, match="below 1"):
        measure.phase_margin(freq, three_pole(freq, 500.0, (100.0, 1.2e6, 300e6)))


def test_phase_margin_rejects_garbled_input():
    freq = cases.decade_grid(1e3, 1e11, 20)
    with pytest.raises(ValueError):
        measure.phase_margin(freq, ["x"] * freq.size)
    with pytest.raises(ValueError):
        measure.phase_margin(freq, cases.two_pole(freq, 30.0, 20e6, 600e6)[:-1])


def test_phase_margin_never_crossing_raises():
    freq = cases.decade_grid(1e3, 1e7, 20)
    with pytest.raises(ValueError, match="never falls"):
        measure.phase_margin(freq, cases.two_pole(freq, 30.0, 20e6, 600e6))


# noise integral

def test_noise_of_white_density_off_grid():
    freq = cases.decade_grid(1e5, 1e10, 10)
    density = np.full(freq.size, 3e-12)
    result = measure.noise_integral(freq, density, 1.3e6, 1.47e8)
    assert result == pytest.approx(3e-12 * math.sqrt(1.47e8 - 1.3e6), rel=1e-9)


@pytest.mark.parametrize("per_decade, tolerance", [(10, 2e-3), (50, 1e-4)])
def test_noise_of_white_noise_through_rc(per_decade, tolerance):
    freq = cases.decade_grid(1e5, 1e10, per_decade)
    white, corner = 8e-12, 80e6
    density = cases.rc_density(freq, white, corner)
    exact = white * math.sqrt(corner * (math.atan(150e6 / corner) - math.atan(1e6 / corner)))
    assert measure.noise_integral(freq, density, 1e6, 150e6) == pytest.approx(exact, rel=tolerance)


def test_noise_of_flicker_density():
    freq = cases.decade_grid(1e3, 1e9, 7)
    density = 1e-9 / np.sqrt(freq)
    exact = 1e-9 * math.sqrt(math.log(150e6 / 1e6))
    assert measure.noise_integral(freq, density, 1e6, 150e6) == pytest.approx(exact, rel=1e-9)


@pytest.mark.parametrize("band", [(5e5, 150e6), (1e6, 2e8), (150e6, 1e6), (1e6, 1e6)])
def test_noise_band_outside_or_empty_raises(band):
    freq = cases.decade_grid(1e6, 1.5e8, 10)
    freq[-1] = 1.5e8
    with pytest.raises(ValueError):
        measure.noise_integral(freq, np.full(freq.size, 1e-12), *band)


def test_noise_negative_density_raises():
    freq = cases.decade_grid(1e5, 1e10, 10)
    density = np.full(freq.size, 1e-12)
    density[5] = -1e-12
    with pytest.raises(ValueError, match="negative"):
        measure.noise_integral(freq, density, 1e6, 150e6)


def noise_inputs():
    freq = cases.decade_grid(1e5, 1e10, 10)
    return freq, np.full(freq.size, 1e-12)


@pytest.mark.parametrize("where", ["frequency", "density"])
@pytest.mark.parametrize("index", [0, 12, -1])
def test_noise_with_nan_raises(where, index):
    freq, density = noise_inputs()
    (freq if where == "frequency" else density)[index] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.noise_integral(freq, density, 1e6, 150e6)


@pytest.mark.parametrize("text", ["abc", "1e-12", ""])
def test_noise_with_text_in_the_density_raises(text):
    freq, density = noise_inputs()
    values = list(density)
    values[20] = text
    with pytest.raises(ValueError):
        measure.noise_integral(freq, values, 1e6, 150e6)


@pytest.mark.parametrize("text", ["abc", "same"])
def test_noise_with_text_in_the_frequency_raises(text):
    # "same" writes the sample's own value as text, which a float conversion would accept
    freq, density = noise_inputs()
    values = list(freq)
    values[20] = repr(float(freq[20])) if text == "same" else text
    with pytest.raises(ValueError):
        measure.noise_integral(values, density, 1e6, 150e6)


def test_noise_with_every_frequency_as_text_raises():
    freq, density = noise_inputs()
    with pytest.raises(ValueError, match="not numeric"):
        measure.noise_integral([repr(float(value)) for value in freq], density, 1e6, 150e6)


@pytest.mark.parametrize("band", [("1e6", 150e6), (1e6, "150e6"), (None, 150e6), (True, 150e6)])
def test_noise_with_a_band_edge_not_a_number_raises(band):
    freq, density = noise_inputs()
    with pytest.raises(ValueError, match="not a number"):
        measure.noise_integral(freq, density, *band)


@pytest.mark.parametrize("freq_points, density_points", [(51, 50), (51, 52), (50, 51)])
def test_noise_with_unequal_lengths_raises(freq_points, density_points):
    freq = cases.decade_grid(1e5, 1e10, 10)[:freq_points]
    density = np.full(density_points, 1e-12)
    with pytest.raises(ValueError, match="points against"):
        measure.noise_integral(freq, density, 1e6, 150e6)


# pulse heights

PULSE_TAU = 3e-9


def two_pulse_record(sign=1.0, output_sign=1.0, stop=200e-9):
    edges = [30e-9, 50e-9, 110e-9, 130e-9]
    time = cases.edge_grid(stop, 0.25e-9, 0.01e-9, 1e-9, edges)
    stimulus = np.full(time.size, 20e-6)
    out = np.full(time.size, 0.9)
    for start, step, resistance in [(30e-9, 5e-6, 2e3), (110e-9, 100e-6, 500.0)]:
        shape, response = cases.rc_pulse(time, start, 20e-9, 0.2e-9, PULSE_TAU)
        stimulus = stimulus + step * shape
        out = out + output_sign * resistance * step * response
    return time, out, sign * stimulus


def expected_zt(start, resistance):
    fall = start + 20e-9
    top = rc_pulse_mean(start, 20e-9, 0.2e-9, PULSE_TAU, fall - 4e-9, fall)
    return resistance * top


@pytest.mark.parametrize("sign, output_sign", [(1.0, 1.0), (-1.0, 1.0), (1.0, -1.0)])
def test_pulse_heights_of_rc(sign, output_sign):
    time, out, stimulus = two_pulse_record(sign, output_sign)
    pulses = measure.pulse_heights(time, out, stimulus)
    assert len(pulses) == 2
    first, second = pulses

    assert first.start == pytest.approx(30.1e-9, abs=1e-13)
    assert second.start == pytest.approx(110.1e-9, abs=1e-13)
    assert first.end == pytest.approx(50.1e-9, abs=1e-13)
    assert first.current_step == pytest.approx(sign * 5e-6, rel=2e-5)
    assert second.current_step == pytest.approx(sign * 100e-6, rel=2e-5)

    zt_first, zt_second = expected_zt(30e-9, 2e3), expected_zt(110e-9, 500.0)
    assert zt_first < 2e3 * 0.999
    assert first.output_step == pytest.approx(output_sign * 5e-6 * zt_first, rel=1e-5)
    assert first.zt_ohm == pytest.approx(zt_first, rel=1e-5)
    assert second.zt_ohm == pytest.approx(zt_second, rel=1e-5)
    assert first.zt_dbohm == pytest.approx(20 * math.log10(zt_first), abs=1e-4)
    assert first.baseline == pytest.approx(0.9, abs=1e-9)


def test_pulse_heights_window_lengths_matter():
    time, out, stimulus = two_pulse_record()
    wide = measure.pulse_heights(time, out, stimulus, top=8e-9)[0]
    fall = 50e-9
    exact = 2e3 * rc_pulse_mean(30e-9, 20e-9, 0.2e-9, PULSE_TAU, fall - 8e-9, fall)
    assert wide.zt_ohm == pytest.approx(exact, rel=1e-5)
    assert abs(wide.zt_ohm - expected_zt(30e-9, 2e3)) > 1e-3 * exact


def test_pulse_heights_without_pulses():
    time = np.linspace(0, 100e-9, 101)
    assert measure.pulse_heights(time, np.full(101, 0.9), np.full(101, 20e-6)) == []


def test_pulse_too_close_to_record_start_raises():
    time, out, stimulus = two_pulse_record()
    keep = time >= 27e-9
    with pytest.raises(ValueError, match="quiet"):
        measure.pulse_heights(time[keep], out[keep], stimulus[keep])


def test_pulse_still_on_at_record_end_raises():
    time, out, stimulus = two_pulse_record()
    keep = time <= 120e-9
    with pytest.raises(ValueError, match="end of the record"):
        measure.pulse_heights(time[keep], out[keep], stimulus[keep])


def test_pulse_shorter_than_top_window_raises():
    time, out, stimulus = two_pulse_record()
    with pytest.raises(ValueError, match="shorter"):
        measure.pulse_heights(time, out, stimulus, top=25e-9)


def test_stimulus_moving_both_ways_raises():
    time, out, stimulus = two_pulse_record()
    stimulus = stimulus.copy()
    stimulus[(time > 80e-9) & (time < 90e-9)] -= 10e-6
    with pytest.raises(ValueError, match="both directions"):
        measure.pulse_heights(time, out, stimulus)


# overshoot and recovery

def underdamped_step(time, zeta, natural):
    damped = natural * math.sqrt(1 - zeta * zeta)
    return 1 - np.exp(-zeta * natural * time) / math.sqrt(1 - zeta * zeta) * np.sin(damped * time + math.acos(zeta))


@pytest.mark.parametrize("direction", [1.0, -1.0])
@pytest.mark.parametrize("zeta", [0.3, 0.6])
def test_overshoot_of_second_order(zeta, direction):
    time = np.linspace(0, 100e-9, 20001)
    v = 0.5 + direction * underdamped_step(time, zeta, 2 * math.pi * 200e6)
    pulse = Pulse(start=0.0, end=100e-9, current_step=1e-4, output_step=direction, baseline=0.5,
                  top=0.5 + direction, zt_ohm=1e4, zt_dbohm=80.0, first=0.0, last=100e-9)
    exact = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))
    assert measure.overshoot_pct(time, v, pulse) == pytest.approx(exact, abs=0.01)


def test_overshoot_of_slow_rc():
    time, out, stimulus = two_pulse_record()
    pulse = measure.pulse_heights(time, out, stimulus)[1]
    fine = np.linspace(pulse.start, pulse.end, 200001)
    _, response = cases.rc_pulse(fine, 110e-9, 20e-9, 0.2e-9, PULSE_TAU)
    top = rc_pulse_mean(110e-9, 20e-9, 0.2e-9, PULSE_TAU, 126e-9, 130e-9)
    exact = 100 * (response.max() - top) / top
    assert exact > 0.1
    assert measure.overshoot_pct(time, out, pulse) == pytest.approx(exact, abs=0.002)


def test_overshoot_of_settled_rc_is_zero():
    time, out, current, _ = cases.pulse_record()
    pulse = measure.pulse_heights(time, out, current)[2]
    assert abs(pulse.current_step) == pytest.approx(100e-6, rel=1e-4)
    assert measure.overshoot_pct(time, out, pulse) < 1e-4


def test_recovery_of_rc():
    time, out, stimulus = two_pulse_record()
    pulse = measure.pulse_heights(time, out, stimulus)[1]
    band = 1e-3

    def excursion(t):
        _, response = cases.rc_pulse(np.array([t]), 110e-9, 20e-9, 0.2e-9, PULSE_TAU)
        return 500.0 * 100e-6 * response[0] - band

    exact = brentq(excursion, 131e-9, 190e-9) - pulse.end
    assert measure.recovery_time(time, out, pulse, band) == pytest.approx(exact, abs=2e-12)
    assert exact == pytest.approx(PULSE_TAU * math.log(0.05 / band), rel=0.05)


def test_recovery_cut_short_raises():
    time, out, stimulus = two_pulse_record()
    pulse = measure.pulse_heights(time, out, stimulus)[1]
    with pytest.raises(ValueError, match="settle"):
        measure.recovery_time(time, out, pulse, 1e-3, stop=136e-9)


# range pin

def test_range_of():
    time = np.linspace(0, 100e-9, 1001)
    level = np.where(time < 50e-9, 0.0, 1.8)
    assert measure.range_of(time, level, 10e-9, 40e-9) == "hi"
    assert measure.range_of(time, level, 60e-9, 90e-9) == "lo"
    with pytest.raises(ValueError, match="not steady"):
        measure.range_of(time, level, 40e-9, 60e-9)


# settling

@pytest.mark.parametrize("band", [0.02, 0.001])
def test_settling_of_rc_step(band):
    tau = 10e-6
    time = np.linspace(0, 40 * tau, 40001)
    v = 1 - np.exp(-time / tau)
    exact = tau * math.log(1 / band)
    assert measure.settling_time(time, v, band, final=1.0) == pytest.approx(exact, rel=1e-4)
    assert measure.settling_time(time, v, band) == pytest.approx(exact, rel=1e-4)


def test_settling_of_falling_rc_step_from_start():
    tau = 10e-6
    time = np.linspace(0, 40 * tau, 40001)
    delay = 5 * tau
    v = 1.2 + 0.3 * np.exp(-np.maximum(time - delay, 0) / tau)
    exact = tau * math.log(0.3 / 0.02)
    assert measure.settling_time(time, v, 0.02, start=delay) == pytest.approx(exact, rel=1e-4)
    assert measure.settling_time(time, v, 0.02) == pytest.approx(delay + exact, rel=1e-4)


def test_settling_of_settled_waveform_is_zero():
    time = np.linspace(0, 1e-3, 101)
    assert measure.settling_time(time, np.full(101, 0.7), 0.02) == 0.0


def test_settling_never_settles_raises():
    time = np.linspace(0, 1e-3, 1001)
    with pytest.raises(ValueError, match="does not settle"):
        measure.settling_time(time, time * 1e5, 0.02)


def test_settling_of_empty_record_raises():
    with pytest.raises(ValueError, match="empty"):
        measure.settling_time(np.array([]), np.array([]), 0.02)


# worst case

@pytest.mark.parametrize("values, worst", [
    ([65.5, 66.8], 66.8),
    ([66.8, 65.5], 66.8),
    ([66.3, 65.0], 65.0),
    ([65.0, 66.3], 65.0),
])
def test_worst_error_in_both_orders(values, worst):
    assert measure.worst_error(values, 66.0) == worst


def test_worst_error_of_nothing_raises():
    with pytest.raises(ValueError):
        measure.worst_error([], 66.0)


@pytest.mark.parametrize("zt_hi, zt_lo, error", [
    (66.5, 54.9, 0.9),
    (67.1, 54.2, 1.1),
    (65.0, 54.0, 1.0),
    (66.0, 52.5, 1.5),
])
def test_gain_error_in_both_orders(zt_hi, zt_lo, error):
    assert measure.gain_error_db(zt_hi, zt_lo) == pytest.approx(error, abs=1e-12)


@pytest.mark.parametrize("slope", [1e5, -1e5])
def test_pulse_height_on_drifting_baseline(slope):
    # a first-order RC pulse riding on a ramp: the ramp is taken out, in both directions
    resistance, tau, step = 2e3, 0.5e-9, 5e-6
    time = np.arange(0, 200e-9, 0.05e-9)
    stimulus = np.interp(time, [0, 100e-9, 101e-9, 120e-9, 121e-9, 200e-9], [0, 0, step, step, 0, 0])
    response = np.zeros_like(time)
    for k in range(1, time.size):
        dt = time[k] - time[k - 1]
        response[k] = response[k - 1] + (resistance * stimulus[k] - response[k - 1]) * dt / tau
    v = 1.5 + slope * time + response
    (pulse,) = measure.pulse_heights(time, v, stimulus)
    assert pulse.zt_ohm == pytest.approx(resistance, rel=2e-3)
