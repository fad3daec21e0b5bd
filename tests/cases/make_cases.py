# this script generated every .txt file under tests/cases; rerun it after changing a case
import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

ZT_HI = 10 ** (66 / 20)
ZT_LO = 10 ** (54 / 20)
ZT_NEAR = 10 ** (42 / 20)


# wrdata format

def wrdata_text(scale_name, scale, vectors):
    names, columns = [scale_name], [np.asarray(scale, dtype=float)]
    for name, values in vectors:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    lines = [" " + "".join(f"{name:<15} " for name in names)]
    for row in zip(*columns):
        lines.append(" " + "".join(f"{value: .8e} " for value in row))
    return "\n".join(lines) + "\n"


def write_wrdata(path, scale_name, scale, vectors):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(wrdata_text(scale_name, scale, vectors))


def decade_grid(start, stop, per_decade):
    count = int(round(per_decade * math.log10(stop / start))) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


# responses with closed-form figures

def second_order(freq, gain, f0, q):
    s = 2j * np.pi * freq / (2 * np.pi * f0)
    return gain / (1 + s / q + s * s)


def two_pole(freq, gain, p1, p2):
    return gain / ((1 + 1j * freq / p1) * (1 + 1j * freq / p2))


def rc_density(freq, white, corner):
    return white / np.sqrt(1 + (freq / corner) ** 2)


def _ramp_response(x, tau):
    # first-order response to a unit-slope ramp starting at x = 0
    x = np.maximum(x, 0.0)
    return x - tau * (1 - np.exp(-x / tau))


def rc_pulse(time, start, width, edge, tau):
    # unit trapezoid (edges of length edge, top of length width - edge) and its first-order response
    t = np.asarray(time, dtype=float)
    fall = start + width
    shape = (np.clip((t - start) / edge, 0, 1) - np.clip((t - fall) / edge, 0, 1))
    response = (_ramp_response(t - start, tau) - _ramp_response(t - start - edge, tau)
                - _ramp_response(t - fall, tau) + _ramp_response(t - fall - edge, tau)) / edge
    return shape, response


def edge_grid(stop, coarse, fine, span, edges):
    pieces = [np.arange(0, stop, coarse), [stop]]
    for edge in edges:
        pieces.append(edge + np.arange(0, span, fine))
    grid = np.unique(np.round(np.concatenate(pieces), 15))
    return grid[(grid >= 0) & (grid <= stop)]


# pulse train

PULSE_WIDTH = 20e-9
PULSE_EDGE = 0.2e-9
PULSE_TAU = 0.5e-9
AMBIENT = 20e-6
BASE_LEVEL = 1.2
PIN_LEVEL = 1.8

# start, current step, range, transimpedance in dBohm
PULSES = [
    (20e-9, 5e-6, "hi", 65.6),
    (80e-9, 5e-6, "hi", 66.7),
    (140e-9, 100e-6, "hi", 66.0),
    (220e-9, 5e-6, "lo", 54.4),
    (280e-9, 5e-6, "lo", 53.2),
    (350e-9, 5e-6, "hi", 66.2),
    (430e-9, 50e-6, "near", 42.3),
    (500e-9, 50e-6, "near", 41.6),
]
PULSE_STOP = 560e-9

# each edge toggles a pin that starts low; near is raised with range low, and range rises under it
RANGE_EDGES = [195e-9, 325e-9, 470e-9]
NEAR_EDGES = [400e-9]


def pin_level(time, edges):
    level = np.zeros(np.size(time))
    for number, moment in enumerate(edges):
        direction = 1.0 if number % 2 == 0 else -1.0
        level += direction * PIN_LEVEL * np.clip((np.asarray(time) - moment) / PULSE_EDGE, 0, 1)
    return level


def pulse_record(pulses=PULSES, range_edges=RANGE_EDGES, stop=PULSE_STOP, sign=-1.0, near_edges=NEAR_EDGES):
    edges = [start for start, *_ in pulses] + [start + PULSE_WIDTH for start, *_ in pulses]
    time = edge_grid(stop, 1e-9, 0.1e-9, 4e-9, edges + list(range_edges) + list(near_edges))
    current = np.full(time.size, AMBIENT)
    out = np.full(time.size, BASE_LEVEL)
    for start, step, _, zt_dbohm in pulses:
        shape, response = rc_pulse(time, start, PULSE_WIDTH, PULSE_EDGE, PULSE_TAU)
        current += step * shape
        out += 10 ** (zt_dbohm / 20) * step * response
    # the bench source sits in the opposite branch direction, so the probe reads the current negated
    return time, out, sign * current, pin_level(time, range_edges)


def write_pulse(folder, pulses=PULSES, range_edges=RANGE_EDGES, near_edges=NEAR_EDGES):
    time, out, current, level = pulse_record(pulses, range_edges, near_edges=near_edges)
    write_wrdata(Path(folder) / "pulse.txt", "time", time,
                 [("v(out)", out), ("i(vpd)", current), ("v(range)", level), ("v(near)", pin_level(time, near_edges))])


# near-range pulses of rising amplitude: amplitude, transimpedance in dBohm

LIN = [(10e-6, 42.0), (25e-6, 42.05), (50e-6, 42.1), (100e-6, 42.3), (150e-6, 42.7),
       (200e-6, 43.4), (300e-6, 44.5), (400e-6, 45.6)]
LIN_SPACING = 60e-9


def write_lin(folder, points=LIN):
    pulses = [(LIN_SPACING * (number + 1), step, "near", zt) for number, (step, zt) in enumerate(points)]
    time, out, current, _ = pulse_record(pulses, [], LIN_SPACING * (len(points) + 1), near_edges=[])
    write_wrdata(Path(folder) / "lin.txt", "time", time, [("v(out)", out), ("i(vpd)", current)])


# range and near changes, as the range bench drives them: time, range pin, near pin,
# then the output's step away from its level and the time constant it settles with

RANGE_CHANGES = [
    (10e-6, 1, 0, 4e-3, 1e-6),
    (60e-6, 1, 1, -6e-3, 2e-6),
    (110e-6, 1, 0, 3e-3, 0.5e-6),
    (160e-6, 0, 0, -5e-3, 1.5e-6),
    (210e-6, 0, 1, 8e-3, 1e-6),
    (260e-6, 1, 1, 2e-3, 0.6e-6),
    (310e-6, 0, 0, -7e-3, 2.5e-6),
]
RANGE_STOP = 360e-6
RANGE_OUT = 1.43
# the comparator behind the channel, as a bare threshold on out above its level
RANGE_STOP_THRESHOLD = 3e-3


def range_record(changes=RANGE_CHANGES, stop=RANGE_STOP, tail=None):
    moments = [moment for moment, *_ in changes]
    pieces = [np.arange(0, stop, 1e-6), [stop]]
    for moment in moments:
        pieces += [moment + np.arange(-0.2e-6, 8e-6, 50e-9), [moment + PULSE_EDGE]]
    time = np.unique(np.round(np.concatenate(pieces), 15))
    time = time[(time >= 0) & (time <= stop)]

    pins = [np.zeros(time.size), np.zeros(time.size)]
    out = np.full(time.size, RANGE_OUT)
    state = (0, 0)
    for moment, range_pin, near_pin, step, tau in changes:
        for level, old, new in zip(pins, state, (range_pin, near_pin)):
            level += (new - old) * PIN_LEVEL * np.clip((time - moment) / PULSE_EDGE, 0, 1)
        state = (range_pin, near_pin)
        # out leaves its level once the pins have switched
        after = time > moment + PULSE_EDGE / 2
        out[after] = RANGE_OUT + step * np.exp(-(time[after] - moment - PULSE_EDGE) / tau)
    if tail is not None:
        out = out + tail(time)
    return time, out, pins[0], pins[1]


def write_range(folder, changes=RANGE_CHANGES, stop=RANGE_STOP, tail=None):
    time, out, range_pin, near_pin = range_record(changes, stop, tail)
    fired = PIN_LEVEL * (out - RANGE_OUT > RANGE_STOP_THRESHOLD)
    write_wrdata(Path(folder) / "range.txt", "time", time,
                 [("v(out)", out), ("v(range)", range_pin), ("v(near)", near_pin), ("v(stop)", fired)])


# bench cases

AC = {"hi": (ZT_HI, 250e6, 0.9), "lo": (ZT_LO, 500e6, 0.6), "near": (ZT_NEAR, 800e6, 1.0)}
LOOP = {"hi": (30.0, 20e6, 600e6), "lo": (10.0, 50e6, 1.5e9), "near": (8.0, 80e6, 2.5e9),
        "rep": (20.0, 5e6, 200e6)}
SERVO = {"hi": (1e4, 4.0, 400e3), "lo": (2.5e3, 4.0, 400e3), "near": (4e3, 2.0, 300e3)}
NOISE = (8e-12, 80e6)
NOISE_OUT = (20e-9, 300e6)
NOISE_PARTS = [("m.xchan.xin.m2", 2.1e-9), ("r.xchan.xin.rg", 3.4e-10), ("m.xchan.xin.m11", 5.6e-9),
               ("m.xchan.xpost.m5", 9.0e-10), ("m.xchan.xin.m1", 4.4e-9)]
# out's final level and time constant, then in's
STARTUP = {"hi": (1.5, 10e-6, 0.9, 5e-6), "lo": (1.4, 20e-6, 0.85, 8e-6), "near": (1.3, 6e-6, 0.8, 30e-6)}
STARTUP_STOP = 400e-6
# highest level of iref in each run; it settles at 0.7 V
STARTUP_IREF_PEAK = {"hi": 0.8, "lo": 1.1, "near": 0.9}


def startup_wave(time, final, tau):
    return final * (1 - np.exp(-time / tau))


def iref_wave(time, peak):
    # rises with the supply ramp to its peak at 10 us, then settles at 0.7 V
    rise = peak * np.clip(time / 10e-6, 0, 1)
    return np.where(time <= 10e-6, rise, 0.7 + (peak - 0.7) * np.exp(-(time - 10e-6) / 5e-6))


def write_startup(folder, name, out_final, out_tau, in_final, in_tau, iref_peak=None):
    time = np.linspace(0, STARTUP_STOP, 801)
    peak = STARTUP_IREF_PEAK[name] if iref_peak is None else iref_peak
    write_wrdata(Path(folder) / f"startup_{name}.txt", "time", time,
                 [("v(out)", startup_wave(time, out_final, out_tau)), ("v(in)", startup_wave(time, in_final, in_tau)),
                  ("v(iref)", iref_wave(time, peak))])


# a start in the near range, then the change to the high range: out's step and time constant
STARTUP_CHANGE = (4e-3, 1e-6)
STARTUP_CHANGE_AT = 150e-6


def write_startup_change(folder, step, tau, stop=210e-6):
    time = np.linspace(0, stop, 4201)
    after = np.clip(time - STARTUP_CHANGE_AT, 0, None)
    out = 1.4 + np.where(time >= STARTUP_CHANGE_AT, step * np.exp(-after / tau), 0.0)
    near = np.where(time < STARTUP_CHANGE_AT, 1.8, 0.0)
    write_wrdata(Path(folder) / "startup_change.txt", "time", time, [("v(out)", out), ("v(near)", near)])


def write_cases(root=HERE):
    root = Path(root)
    freq = decade_grid(1e5, 1e10, 50)
    for name, (gain, f0, q) in AC.items():
        write_wrdata(root / "ac" / f"ac_{name}.txt", "frequency", freq, [("v(out)", second_order(freq, gain, f0, q))])

    freq = decade_grid(1e5, 1e11, 20)
    for name, (gain, p1, p2) in LOOP.items():
        write_wrdata(root / "loop" / f"loop_{name}.txt", "frequency", freq, [("t", two_pole(freq, gain, p1, p2))])

    freq = decade_grid(0.1, 1e8, 20)
    for name, (gain, p1, p2) in SERVO.items():
        write_wrdata(root / "servo" / f"servo_{name}.txt", "frequency", freq, [("t", two_pole(freq, gain, p1, p2))])

    freq = decade_grid(1e3, 1e10, 20)
    write_wrdata(root / "noise" / "noise.txt", "frequency", freq,
                 [("inoise_spectrum", rc_density(freq, *NOISE)), ("onoise_spectrum", rc_density(freq, *NOISE_OUT))])
    (root / "noise" / "noise_parts.txt").write_text("".join(f"{device} {power:.4e}\n" for device, power in NOISE_PARTS))

    write_pulse(root / "pulse")

    for name, wave in STARTUP.items():
        write_startup(root / "startup", name, *wave)
    write_startup_change(root / "startup", *STARTUP_CHANGE)

    write_range(root / "range")
    write_lin(root / "lin")

    bad = root / "bad"
    bad.mkdir(exist_ok=True)
    good = wrdata_text("frequency", [1e6, 1e7, 1e8], [("v(out)", np.array([1000 - 6j, 990 - 60j, 700 - 450j]))])
    rows = good.splitlines()
    (bad / "empty.txt").write_text("")
    (bad / "header_only.txt").write_text(rows[0] + "\n")
    (bad / "no_header.txt").write_text("\n".join(rows[1:]) + "\n")
    (bad / "garbled.txt").write_text("\n".join([rows[0], rows[1], " 1.00000000e+07  9.9e+02 abc", rows[3]]) + "\n")
    (bad / "short_row.txt").write_text("\n".join([rows[0], rows[1], " 1.00000000e+07  9.90000000e+02", rows[3]]) + "\n")
    (bad / "long_row.txt").write_text("\n".join([rows[0], rows[1], rows[2] + " 1.0", rows[3]]) + "\n")
    (bad / "nan.txt").write_text("\n".join([rows[0], rows[1], " 1.00000000e+07  nan -6.00000000e+01", rows[3]]) + "\n")
    (bad / "decreasing.txt").write_text("\n".join([rows[0], rows[2], rows[1], rows[3]]) + "\n")
    (bad / "other_vector.txt").write_text(good.replace("v(out)", "v(in) "))


if __name__ == "__main__":
    write_cases()
