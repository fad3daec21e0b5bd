import math
from dataclasses import dataclass

import numpy as np

HALF_POWER = 1.0 / math.sqrt(2.0)


def db(ratio):
    return 20.0 * np.log10(ratio)


# argument checks

def _scale(x, name="scale"):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size == 0:
        raise ValueError(f"{name} is empty or not one-dimensional")
    if not np.all(np.isfinite(x)):
        raise ValueError(f"{name} holds NaN or infinity")
    if x.size > 1 and np.any(np.diff(x) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return x


def _trace(x, y, name, points=2, real=False):
    y = np.asarray(y)
    if y.shape != x.shape:
        raise ValueError(f"{name} has {y.size} points against {x.size} on the scale")
    if x.size < points:
        raise ValueError(f"{name} needs at least {points} points, got {x.size}")
    if y.dtype.kind not in "biufc":
        raise ValueError(f"{name} is not numeric")
    if not np.all(np.isfinite(y)):
        raise ValueError(f"{name} holds NaN or infinity")
    if real:
        if np.iscomplexobj(y):
            raise ValueError(f"{name} must be real")
        y = y.astype(float)
    return y


def _frequency(freq):
    freq = _scale(freq, "frequency")
    if freq[0] <= 0:
        raise ValueError("frequency must be positive for log interpolation")
    return freq


def _inside(value, x, what):
    if not x[0] <= value <= x[-1]:
        raise ValueError(f"{what} {value:g} lies outside the data ({x[0]:g} to {x[-1]:g})")


# interpolation

def _loglog(x, y, at):
    # straight in log-log, and linear next to a sample that is not positive
    index = int(np.searchsorted(x, at))
    if index < x.size and x[index] == at:
        return float(y[index])
    left, right = index - 1, index
    if y[left] <= 0 or y[right] <= 0:
        fraction = (at - x[left]) / (x[right] - x[left])
        return float(y[left] + fraction * (y[right] - y[left]))
    fraction = math.log(at / x[left]) / math.log(x[right] / x[left])
    return float(math.exp(math.log(y[left]) + fraction * math.log(y[right] / y[left])))


def _crossing_loglog(x0, x1, y0, y1, level):
    if y0 <= 0 or y1 <= 0:
        fraction = (y0 - level) / (y0 - y1)
        return math.exp(math.log(x0) + fraction * math.log(x1 / x0))
    fraction = math.log(y0 / level) / math.log(y0 / y1)
    return math.exp(math.log(x0) + fraction * math.log(x1 / x0))


def _window_mean(time, y, start, stop):
    if stop <= start:
        raise ValueError(f"empty averaging window {start:g} to {stop:g}")
    inner = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inner], [stop]))
    v = np.concatenate(([np.interp(start, time, y)], y[inner], [np.interp(stop, time, y)]))
    return float(np.trapezoid(v, t) / (stop - start))


def _crossings(time, y, level, rising):
    if rising:
        index = np.nonzero((y[:-1] < level) & (y[1:] >= level))[0]
    else:
        index = np.nonzero((y[:-1] > level) & (y[1:] <= level))[0]
    t0, t1, y0, y1 = time[index], time[index + 1], y[index], y[index + 1]
    return t0 + (level - y0) / (y1 - y0) * (t1 - t0)


# ac response

def midband(freq, z, at=1e6):
    freq = _frequency(freq)
    z = _trace(freq, z, "response")
    _inside(at, freq, "midband frequency")
    magnitude = _loglog(freq, np.abs(z), at)
    if magnitude <= 0:
        raise ValueError(f"response is zero at {at:g} Hz")
    return magnitude, float(db(magnitude))


def _from_midband(freq, z, ref, at):
    # the response from the midband point upwards, that point interpolated
    freq = _frequency(freq)
    magnitude = np.abs(_trace(freq, z, "response"))
    _inside(at, freq, "midband frequency")
    try:
        valid = math.isfinite(ref) and ref > 0
    except TypeError:
        valid = False
    if not valid:
        raise ValueError(f"reference magnitude must be positive and finite, got {ref!r}")
    above = freq > at
    f = np.concatenate(([at], freq[above]))
    m = np.concatenate(([_loglog(freq, magnitude, at)], magnitude[above]))
    return f, m


def bandwidth_3db(freq, z, ref, at=1e6):
    f, m = _from_midband(freq, z, ref, at)
    level = ref * HALF_POWER
    if m[0] <= level:
        raise ValueError(f"response is already 3 dB below the reference at {at:g} Hz")

    below = np.nonzero(m <= level)[0]
    if below.size == 0:
        raise ValueError(f"response never falls 3 dB below the reference up to {f[-1]:g} Hz")
    i = int(below[0])
    if m[i] == level:
        return float(f[i])
    return _crossing_loglog(f[i - 1], f[i], m[i - 1], m[i], level)


def peaking_db(freq, z, ref, at=1e6):
    # a notch down to zero above midband is legal, since only the maximum counts
    _, m = _from_midband(freq, z, ref, at)
    peak = float(np.max(m))
    if peak <= ref:
        return 0.0
    return float(db(peak / ref))


# loop gain

def _starting_phase(freq, t):
    # a sweep that starts past the dominant pole leaves even a stable loop with a negative real
    # part, so the first angle is compared with the phase that the magnitude slope implies
    # (Bode's gain-phase relation, -90 degrees for 20 dB/decade). Half a turn off is the wrong sign.
    magnitude = np.abs(t[:2])
    if magnitude[1] <= 0:
        raise ValueError(f"return ratio is zero at {freq[1]:g} Hz, so its starting slope is unknown")
    slope = math.log(magnitude[1] / magnitude[0]) / math.log(freq[1] / freq[0])
    estimate = 90.0 * slope
    offset = (math.degrees(np.angle(t[0])) - estimate + 180.0) % 360.0 - 180.0
    if abs(offset) > 90.0:
        raise ValueError(f"return ratio at {freq[0]:g} Hz lies {offset:.0f} degrees from the phase "
                         f"its slope implies ({estimate:.0f} degrees); check its sign")
    return estimate + offset


def phase_margin(freq, t):
    freq = _frequency(freq)
    t = _trace(freq, t, "return ratio")
    magnitude = np.abs(t)

    if magnitude[0] <= 0:
        raise ValueError(f"return ratio is zero at the first frequency ({freq[0]:g} Hz)")
    start = _starting_phase(freq, t)
    if magnitude[0] < 1:
        raise ValueError(f"|t| is below 1 at the first frequency ({freq[0]:g} Hz)")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise ValueError(f"|t| never falls below 1 up to {freq[-1]:g} Hz")
    i = int(below[0])

    # np.unwrap needs steps under 180 degrees, so the sweep must be dense around the poles
    phase = np.degrees(np.unwrap(np.angle(t)))
    phase += start - phase[0]
    crossover = _crossing_loglog(freq[i - 1], freq[i], magnitude[i - 1], magnitude[i], 1.0)
    fraction = math.log(crossover / freq[i - 1]) / math.log(freq[i] / freq[i - 1])
    phase_at = phase[i - 1] + fraction * (phase[i] - phase[i - 1])
    return 180.0 + float(phase_at), crossover


# noise

def _power_law_area(f0, f1, y0, y1):
    # exact area under y = y0 (f/f0)^k, falling back to trapezoids where y reaches zero
    area = 0.5 * (y0 + y1) * (f1 - f0)
    positive = (y0 > 0) & (y1 > 0)
    span = np.log(f1[positive] / f0[positive])
    slope = np.log(y1[positive] / y0[positive]) / span
    x = (slope + 1.0) * span
    small = np.abs(x) < 1e-12
    factor = np.where(small, 1.0, np.expm1(x) / np.where(small, 1.0, x))
    area[positive] = y0[positive] * f0[positive] * span * factor
    return area


def noise_integral(freq, density, f1, f2):
    # a float conversion would read text such as "1e6" as a number
    if np.asarray(freq).dtype.kind not in "iuf":
        raise ValueError("frequency is not numeric")
    for edge in (f1, f2):
        if isinstance(edge, (bool, np.bool_)) or not isinstance(edge, (int, float, np.integer, np.floating)):
            raise ValueError(f"band edge {edge!r} is not a number")
    freq = _frequency(freq)
    density = _trace(freq, density, "noise density", real=True)
    if np.any(density < 0):
        raise ValueError("noise density is negative")
    if not f1 < f2:
        raise ValueError(f"band {f1:g} to {f2:g} Hz is empty")
    _inside(f1, freq, "band start")
    _inside(f2, freq, "band stop")

    inner = (freq > f1) & (freq < f2)
    f = np.concatenate(([f1], freq[inner], [f2]))
    d = np.concatenate(([_loglog(freq, density, f1)], density[inner], [_loglog(freq, density, f2)]))
    power = d * d
    return math.sqrt(float(np.sum(_power_law_area(f[:-1], f[1:], power[:-1], power[1:]))))


# pulses

@dataclass(frozen=True)
class Pulse:
    start: float
    end: float
    current_step: float
    output_step: float
    baseline: float
    top: float
    zt_ohm: float
    zt_dbohm: float
    first: float
    last: float


def _held_level(time, y):
    # time-weighted median, because ngspice crowds its samples onto the edges
    if y.size == 1:
        return float(y[0])
    step = np.diff(time)
    weight = np.concatenate(([step[0]], step[:-1] + step[1:], [step[-1]])) / 2
    order = np.argsort(y)
    cumulative = np.cumsum(weight[order])
    return float(y[order][np.searchsorted(cumulative, cumulative[-1] / 2)])


def _stimulus_edges(time, stimulus, detect):
    rest = stimulus[0]
    excursion = stimulus - rest
    largest = float(np.max(np.abs(excursion)))
    if largest == 0:
        return []
    polarity = 1.0 if excursion[int(np.argmax(np.abs(excursion)))] > 0 else -1.0
    d = polarity * excursion
    threshold = detect * largest
    if np.min(d) < -threshold:
        raise ValueError("stimulus leaves its rest level in both directions")

    high = d > threshold
    starts = np.nonzero(~high[:-1] & high[1:])[0] + 1
    stops = np.nonzero(high[:-1] & ~high[1:])[0] + 1
    if stops.size < starts.size:
        raise ValueError(f"pulse at {time[starts[-1]]:g} s is still on at the end of the record")

    # edges are timed against a threshold of each pulse's own height, so a large pulse
    # elsewhere in the record does not pull the windows onto the edges of a small one
    edges = []
    bounds = np.concatenate(([0], stops))
    for index, (first, stop) in enumerate(zip(starts, stops)):
        upto = starts[index + 1] if index + 1 < starts.size else time.size
        t, y = time[bounds[index]:upto], d[bounds[index]:upto]
        level = _held_level(time[first:stop], d[first:stop])
        small = detect * level
        rise = _crossings(t, y, level / 2, True)
        fall = _crossings(t, y, level / 2, False)
        if rise.size == 0 or fall.size == 0:
            raise ValueError(f"pulse near {time[first]:g} s does not cross half its height")
        rise, fall = rise[0], fall[-1]
        leave = _crossings(t, y, small, True)
        back = _crossings(t, y, small, False)
        reach = _crossings(t, y, level - small, True)
        drop = _crossings(t, y, level - small, False)
        leave, back = leave[leave <= rise], back[back >= fall]
        reach, drop = reach[reach >= rise], drop[drop <= fall]
        if leave.size == 0 or back.size == 0:
            raise ValueError(f"stimulus is not at rest around the pulse at {rise:g} s")
        if reach.size == 0 or drop.size == 0:
            raise ValueError(f"pulse at {rise:g} s has no flat top")
        edges.append((leave[-1], rise, reach[0], drop[-1], fall, back[0]))
    return edges


def pulse_times(time, stimulus, detect=0.01):
    # half-height rise and fall of each pulse; detect is a fraction of the largest pulse
    time = _scale(time, "time")
    stimulus = _trace(time, stimulus, "stimulus", real=True)
    return [(float(rise), float(fall), float(reach), float(drop))
            for _, rise, reach, drop, fall, _ in _stimulus_edges(time, stimulus, detect)]


def crossings(time, y, level, rising):
    return _crossings(np.asarray(time, dtype=float), np.asarray(y, dtype=float), level, rising)


def _drift_line(time, v, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"fewer than three samples between {start:g} and {stop:g} s")
    return np.polyfit(time[inside], v[inside], 1)


def pulse_heights(time, v, stimulus, before=4e-9, top=4e-9, drift=20e-9, detect=0.01):
    # the baseline is the straight line through the quiet record before the pulse, taken
    # at the top window, so a servo still settling after a range change adds no error
    time = _scale(time, "time")
    v = _trace(time, v, "output", real=True)
    stimulus = _trace(time, stimulus, "stimulus", real=True)

    pulses = []
    previous = time[0]
    for leave, rise, reach, drop, fall, back in _stimulus_edges(time, stimulus, detect):
        first = leave - before
        if leave - max(before, drift) < previous:
            raise ValueError(f"no quiet {max(before, drift):g} s before the pulse at {rise:g} s")
        if drop - top < reach:
            raise ValueError(f"pulse at {rise:g} s is shorter than the {top:g} s top window")

        current_step = _window_mean(time, stimulus, drop - top, drop) - _window_mean(time, stimulus, first, leave)
        baseline = _window_mean(time, v, first, leave)
        line = _drift_line(time, v, leave - drift, leave)
        settled = _window_mean(time, v, drop - top, drop)
        output_step = settled - float(np.polyval(line, drop - top / 2))
        zt = abs(output_step / current_step)
        if zt == 0:
            raise ValueError(f"output does not move for the pulse at {rise:g} s")

        pulses.append(Pulse(float(rise), float(fall), current_step, output_step, baseline, settled,
                            zt, float(db(zt)), float(first), float(back)))
        previous = back
    return pulses


def overshoot_pct(time, v, pulse):
    time = _scale(time, "time")
    v = _trace(time, v, "output", real=True)
    if pulse.output_step == 0:
        raise ValueError("pulse has no output step")
    inside = (time >= pulse.start) & (time <= pulse.end)
    if not np.any(inside):
        raise ValueError(f"no samples inside the pulse at {pulse.start:g} s")
    direction = math.copysign(1.0, pulse.output_step)
    excess = float(np.max(direction * (v[inside] - pulse.top)))
    return 100.0 * max(excess, 0.0) / abs(pulse.output_step)


def recovery_time(time, v, pulse, band, stop=None):
    time = _scale(time, "time")
    v = _trace(time, v, "output", real=True)
    if stop is None:
        stop = time[-1]
    keep = time <= stop
    return settling_time(time[keep], v[keep], band, start=pulse.end, final=pulse.baseline)


def range_of(time, level, start, stop, low=0.6, high=1.2):
    # range pin high selects the low range
    time = _scale(time, "time")
    level = _trace(time, level, "range pin", points=1, real=True)
    inside = (time >= start) & (time <= stop)
    values = np.concatenate((level[inside], np.interp([start, stop], time, level)))
    if np.all(values > high):
        return "lo"
    if np.all(values < low):
        return "hi"
    raise ValueError(f"range pin is not steady between {start:g} and {stop:g} s "
                     f"({values.min():.3g} to {values.max():.3g} V)")


# settling

def settling_time(time, v, band, start=0.0, final=None, tail=0.02):
    time = _scale(time, "time")
    v = _trace(time, v, "waveform", real=True)
    if not band > 0:
        raise ValueError(f"settling band must be positive, got {band!r}")
    _inside(start, time, "settling start")
    if start >= time[-1]:
        raise ValueError("settling starts at the end of the record")

    tail_start = time[-1] - tail * (time[-1] - time[0])
    if final is None:
        final = _window_mean(time, v, tail_start, time[-1])
    if np.any(np.abs(v[time >= tail_start] - final) > band):
        raise ValueError(f"waveform does not settle within {band:g} of {final:g} by the end of the record")

    after = time > start
    t = np.concatenate(([start], time[after]))
    y = np.concatenate(([np.interp(start, time, v)], v[after]))
    outside = np.nonzero(np.abs(y - final) > band)[0]
    if outside.size == 0:
        return 0.0
    i = int(outside[-1])
    edge = final + math.copysign(band, y[i] - final)
    return float(t[i] + (edge - y[i]) / (y[i + 1] - y[i]) * (t[i + 1] - t[i]) - start)


# worst case

def worst_error(values, nominal):
    values = list(values)
    if not values:
        raise ValueError("no values to compare")
    return max(values, key=lambda value: abs(value - nominal))


def gain_error_db(zt_hi, zt_lo, hi_nominal=66.0, lo_nominal=54.0):
    return max(abs(zt_hi - hi_nominal), abs(zt_lo - lo_nominal))
