# this script generated every .txt file under tests/cases; rerun it after changing a case
import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

ZT_HI = 10 ** (66 / 20)
ZT_LO = 10 ** (54 / 20)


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
RANGE_LEVEL = 1.8

# start, current step, range, transimpedance in dBohm
PULSES = [
    (20e-9, 5e-6, "hi", 65.6),
    (80e-9, 5e-6, "hi", 66.7),
    (140e-9, 100e-6, "hi", 66.0),
    (220e-9, 5e-6, "lo", 54.4),
    (280e-9, 5e-6, "lo", 53.2),
    (350e-9, 5e-6, "hi", 66.2),
]
RANGE_EDGES = [(195e-9, "lo"), (325e-9, "hi")]


def pulse_record(pulses=PULSES, range_edges=RANGE_EDGES, stop=400e-9, sign=-1.0):
    edges = [start for start, *_ in pulses] + [start + PULSE_WIDTH for start, *_ in pulses]
    time = edge_grid(stop, 1e-9, 0.1e-9, 4e-9, edges + [t for t, _ in range_edges])
    current = np.full(time.size, AMBIENT)
    out = np.full(time.size, BASE_LEVEL)
    for start, step, _, zt_dbohm in pulses:
        shape, response = rc_pulse(time, start, PULSE_WIDTH, PULSE_EDGE, PULSE_TAU)
        current += step * shape
        out += 10 ** (zt_dbohm / 20) * step * response
    level = np.zeros(time.size)
    for moment, kind in range_edges:
        direction = 1.0 if kind == "lo" else -1.0
        level += direction * RANGE_LEVEL * np.clip((time - moment) / PULSE_EDGE, 0, 1)
    # the bench source sits in the opposite branch direction, so the probe reads the current negated
    return time, out, sign * current, level


def write_pulse(folder, pulses=PULSES, range_edges=RANGE_EDGES):
    time, out, current, level = pulse_record(pulses, range_edges)
    write_wrdata(Path(folder) / "pulse.txt", "time", time,
                 [("v(out)", out), ("i(vpd)", current), ("v(range)", level)])


# bench cases

AC = {"hi": (ZT_HI, 250e6, 0.9), "lo": (ZT_LO, 500e6, 0.6)}
LOOP = {"hi": (30.0, 20e6, 600e6), "lo": (10.0, 50e6, 1.5e9), "rep": (20.0, 5e6, 200e6)}
SERVO = {"hi": (1e4, 4.0, 400e3), "lo": (2.5e3, 4.0, 400e3)}
NOISE = (8e-12, 80e6)
NOISE_PARTS = [("m.xchan.xin.m2", 2.1e-9), ("r.xchan.xin.rg", 3.4e-10), ("m.xchan.xin.m11", 5.6e-9),
               ("m.xchan.xpost.m5", 9.0e-10), ("m.xchan.xin.m1", 4.4e-9)]
STARTUP = {"hi": (1.5, 10e-6), "lo": (1.4, 20e-6)}
STARTUP_STOP = 400e-6


def startup_wave(time, final, tau):
    return final * (1 - np.exp(-time / tau))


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

    freq = decade_grid(1e5, 1e10, 20)
    write_wrdata(root / "noise" / "noise.txt", "frequency", freq, [("inoise_spectrum", rc_density(freq, *NOISE))])
    (root / "noise" / "noise_parts.txt").write_text("".join(f"{device} {power:.4e}\n" for device, power in NOISE_PARTS))

    write_pulse(root / "pulse")

    time = np.linspace(0, STARTUP_STOP, 801)
    for name, (final, tau) in STARTUP.items():
        write_wrdata(root / "startup" / f"startup_{name}.txt", "time", time, [("v(out)", startup_wave(time, final, tau))])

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
