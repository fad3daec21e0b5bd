import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from agor import measure

MIDBAND_HZ = 1e6
NOISE_BAND_HZ = (1e6, 150e6)
NOISE_FULL_BAND_HZ = (1e3, 10e9)
ZT_HI_NOMINAL_DBOHM = 66.0
ZT_LO_NOMINAL_DBOHM = 54.0
ZT_NEAR_NOMINAL_DBOHM = 42.0
PULSE_STEP_A = 5e-6
NEAR_PULSE_STEP_A = 50e-6
PULSE_STEP_TOLERANCE = 0.2
OVERLOAD_RATIO = 4.0
RECOVERY_FRACTION = 0.1
STARTUP_BAND_V = 0.02
NOISE_PARTS_SHOWN = 3


class PostError(ValueError):
    pass


# wrdata reader

@dataclass
class Wrdata:
    path: Path
    scale_name: str
    scale: np.ndarray
    vectors: dict = field(default_factory=dict)

    def _find(self, name):
        key = name.lower()
        candidates = [key]
        probe = re.fullmatch(r"i\((.+)\)", key)
        if probe:
            candidates.append(probe.group(1) + "#branch")
        branch = re.fullmatch(r"(.+)#branch", key)
        if branch:
            candidates.append(f"i({branch.group(1)})")
        node = re.fullmatch(r"v\(([^,()]+)\)", key)
        if node:
            candidates.append(node.group(1))
        for candidate in candidates:
            if candidate in self.vectors:
                return self.vectors[candidate]
        held = ", ".join(self.vectors) or "no vectors"
        raise PostError(f"{self.path.name}: no vector {name} (it holds {held})")

    def real(self, name):
        vector = self._find(name)
        if np.iscomplexobj(vector):
            raise PostError(f"{self.path.name}: vector {name} is complex, a real one is expected")
        return vector

    def complex(self, name):
        vector = self._find(name)
        if not np.iscomplexobj(vector):
            raise PostError(f"{self.path.name}: vector {name} is real, a complex one is expected")
        return vector


def _number(text):
    try:
        return float(text)
    except ValueError:
        return None


def _columns(path, names):
    # a name in two adjacent columns is the real and imaginary part of one complex vector
    groups = []
    column = 1
    while column < len(names):
        name = names[column].lower()
        width = 1
        while column + width < len(names) and names[column + width].lower() == name:
            width += 1
        if name == names[0].lower():
            raise PostError(f"{path.name}: scale {names[0]} repeats in the header (the deck must set wr_singlescale)")
        if width > 2:
            raise PostError(f"{path.name}: vector {names[column]} fills {width} adjacent columns")
        if any(name == other for other, _, _ in groups):
            raise PostError(f"{path.name}: vector {names[column]} appears twice")
        groups.append((name, column, width))
        column += width
    return groups


def _read_text(path):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise PostError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PostError(f"{path}: {error}") from None


def read_wrdata(path):
    path = Path(path)
    text = _read_text(path)

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise PostError(f"{path.name}: file is empty")
    _, names = lines[0]
    if _number(names[0]) is not None:
        raise PostError(f"{path.name}: no header line of vector names (the deck must set wr_vecnames)")
    if len(names) < 2:
        raise PostError(f"{path.name}: header names no vector")
    groups = _columns(path, names)
    if len(lines) < 2:
        raise PostError(f"{path.name}: no data rows")

    body = lines[1:]
    for number, fields in body:
        if len(fields) != len(names):
            raise PostError(f"{path.name} line {number}: {len(fields)} columns, the header has {len(names)}")
    try:
        table = np.array([fields for _, fields in body], dtype=float)
    except ValueError:
        for number, fields in body:
            for item in fields:
                if _number(item) is None:
                    raise PostError(f"{path.name} line {number}: {item!r} is not a number") from None
        raise
    bad = np.nonzero(~np.all(np.isfinite(table), axis=1))[0]
    if bad.size:
        number, fields = body[int(bad[0])]
        item = next(item for item in fields if not math.isfinite(float(item)))
        raise PostError(f"{path.name} line {number}: {item} in the data")

    scale = table[:, 0]
    steps = np.nonzero(np.diff(scale) <= 0)[0]
    if steps.size:
        number = lines[int(steps[0]) + 2][0]
        raise PostError(f"{path.name} line {number}: {names[0]} is not strictly increasing")

    vectors = {}
    for name, column, width in groups:
        if width == 2:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            vectors[name] = table[:, column]
    return Wrdata(path, names[0].lower(), scale, vectors)


def read_noise_parts(path):
    # two forms are read: "device power" lines, or the deck's "print all" of the
    # integrated plot, whose onoise_total_DEVICE figures are rms and get squared
    path = Path(path)
    text = _read_text(path)

    parts, printed = {}, set()
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) == 3 and fields[1] == "=":
            name, value = fields[0].lower(), _number(fields[2])
            if name == "onoise_total" or name.startswith("inoise_total"):
                continue
            # ngspice joins a resistor's name with "_" and a MOSFET's path with "."
            if not name.startswith(("onoise_total_", "onoise_total.")):
                raise PostError(f"{path.name} line {number}: {fields[0]} is not a device's output noise")
            device = fields[0][len("onoise_total_"):]
            printed.add(device)
        elif len(fields) == 2:
            device, value = fields[0], _number(fields[1])
        else:
            raise PostError(f"{path.name} line {number}: expected 'device value', got {line.strip()!r}")
        if value is None or not math.isfinite(value) or value < 0:
            raise PostError(f"{path.name} line {number}: noise {fields[-1]} is not a number of zero or more")
        if device in parts:
            raise PostError(f"{path.name} line {number}: device {device} appears twice")
        parts[device] = value * value if device in printed else value

    if printed and len(printed) != len(parts):
        raise PostError(f"{path.name}: mixes 'device value' lines with printed noise totals")

    # printed totals also list each device's sources (m1_id, m1_1overf) under its own name
    for device in list(printed):
        if device.rpartition("_")[0] in printed or device.rpartition(".")[0] in printed:
            del parts[device]

    if not parts:
        raise PostError(f"{path.name}: lists no device")
    return parts


# benches

def _response(path, vector):
    # midband level, -3 dB bandwidth and peaking of one frequency response
    data = read_wrdata(path)
    z = data.complex(vector)
    ref, ref_db = measure.midband(data.scale, z, MIDBAND_HZ)
    bandwidth = measure.bandwidth_3db(data.scale, z, ref, MIDBAND_HZ)
    return ref_db, bandwidth / 1e6, measure.peaking_db(data.scale, z, ref, MIDBAND_HZ)


def _ac(folder):
    figures = []
    for name in ("hi", "lo", "near"):
        level, bandwidth, peak = _response(folder / f"ac_{name}.txt", "v(out)")
        figures += [(f"zt_{name}_dbohm", level), (f"bw_{name}_mhz", bandwidth), (f"peak_{name}_db", peak)]
    return figures


def _input(folder):
    level, bandwidth, peak = _response(folder / "input_hi.txt", "v(xdut.xcore.o1)")
    return [("zt_o1_hi_dbohm", level), ("bw_hi_mhz", bandwidth), ("peak_hi_db", peak)]


def _postamp(folder):
    level, bandwidth, peak = _response(folder / "postamp.txt", "h")
    return [("gain_db", level), ("bw_mhz", bandwidth), ("peak_db", peak)]


def _margins(folder, stem, prefix, unit, scale, names=("hi", "lo")):
    margins, crossovers = [], []
    for name in names:
        data = read_wrdata(folder / f"{stem}_{name}.txt")
        margin, crossover = measure.phase_margin(data.scale, data.complex("t"))
        margins.append((f"pm_{name}_deg", margin))
        crossovers.append((f"{prefix}_{name}_{unit}", crossover / scale))
    return margins + crossovers


def _loop(folder):
    # rep is the replica input stage inside the bias block, high range only
    return _margins(folder, "loop", "fc", "mhz", 1e6, ("hi", "lo", "near", "rep"))


def _servo(folder):
    return _margins(folder, "servo", "fu", "khz", 1e3, ("hi", "lo", "near"))


def _noise(folder):
    data = read_wrdata(folder / "noise.txt")
    current = measure.noise_integral(data.scale, data.real("inoise_spectrum"), *NOISE_BAND_HZ)
    figures = [("in_hi_narms", current * 1e9)]

    # output noise in the band, and over the full band for a next stage without a band filter
    output = data.real("onoise_spectrum")
    figures.append(("out_band_mvrms", measure.noise_integral(data.scale, output, *NOISE_BAND_HZ) * 1e3))
    figures.append(("out_full_mvrms", measure.noise_integral(data.scale, output, *NOISE_FULL_BAND_HZ) * 1e3))

    parts = read_noise_parts(folder / "noise_parts.txt")
    if len(parts) < NOISE_PARTS_SHOWN:
        raise PostError(f"noise_parts.txt lists {len(parts)} devices, fewer than the {NOISE_PARTS_SHOWN} it must show")
    ranked = sorted(parts.items(), key=lambda item: item[1], reverse=True)
    for rank, (device, power) in enumerate(ranked[:NOISE_PARTS_SHOWN], 1):
        figures.append((f"noise_top{rank}", power))
        figures.append(f"noise_top{rank}_name: {device}")
    return figures


RANGE_EDGE_V = 0.3


def _range_edge(time, level, after):
    # the servo settles again after a range change, so recovery is judged before it
    ref = np.interp(after, time, level)
    moved = (time > after) & (np.abs(level - ref) > RANGE_EDGE_V)
    return float(time[moved][0]) if moved.any() else None


def _kind(time, range_level, near_level, start, stop):
    # near high selects the near range whatever the range pin says
    if measure.range_of(time, near_level, start, stop) == "lo":
        return "near"
    return measure.range_of(time, range_level, start, stop)


def _pin_edge(time, levels, after):
    edges = [_range_edge(time, level, after) for level in levels]
    edges = [edge for edge in edges if edge is not None]
    return min(edges) if edges else None


def _pulse(folder):
    data = read_wrdata(folder / "pulse.txt")
    time = data.scale
    out = data.real("v(out)")
    stimulus = data.real("i(vpd)")
    pins = (data.real("v(range)"), data.real("v(near)"))

    steps = {"hi": PULSE_STEP_A, "lo": PULSE_STEP_A, "near": NEAR_PULSE_STEP_A}
    pulses = measure.pulse_heights(time, out, stimulus)
    ordinary = {"hi": [], "lo": [], "near": []}
    overload = []
    for index, pulse in enumerate(pulses):
        step = abs(pulse.current_step)
        kind = _kind(time, *pins, pulse.first, pulse.last)
        if abs(step / steps[kind] - 1) <= PULSE_STEP_TOLERANCE:
            ordinary[kind].append(pulse)
        elif step > OVERLOAD_RATIO * steps[kind]:
            stops = [_pin_edge(time, pins, pulse.end)]
            if index + 1 < len(pulses):
                stops.append(pulses[index + 1].first)
            stops = [stop for stop in stops if stop is not None]
            overload.append((kind, pulse, min(stops) if stops else None))
        else:
            raise PostError(f"pulse at {pulse.start * 1e9:.3f} ns steps {step * 1e6:.3g} uA, "
                            f"neither {steps[kind] * 1e6:g} uA nor an overload in the {kind} range")
    for kind in ("hi", "lo", "near"):
        if not ordinary[kind]:
            raise PostError(f"no {steps[kind] * 1e6:g} uA pulse in the {kind} range")

    zt_hi = measure.worst_error([pulse.zt_dbohm for pulse in ordinary["hi"]], ZT_HI_NOMINAL_DBOHM)
    zt_lo = measure.worst_error([pulse.zt_dbohm for pulse in ordinary["lo"]], ZT_LO_NOMINAL_DBOHM)
    zt_near = measure.worst_error([pulse.zt_dbohm for pulse in ordinary["near"]], ZT_NEAR_NOMINAL_DBOHM)
    figures = [("zt_hi_tr_dbohm", zt_hi), ("zt_lo_tr_dbohm", zt_lo),
               ("gain_err_db", measure.gain_error_db(zt_hi, zt_lo, ZT_HI_NOMINAL_DBOHM, ZT_LO_NOMINAL_DBOHM)),
               ("zt_near_tr_dbohm", zt_near), ("near_err_db", abs(zt_near - ZT_NEAR_NOMINAL_DBOHM))]

    # recovery counts once the output is back within a tenth of an ordinary pulse of the same range
    if overload:
        overshoots, recoveries = [], []
        for kind, pulse, stop in overload:
            ordinary_step = np.mean([abs(other.output_step) for other in ordinary[kind]])
            band = RECOVERY_FRACTION * ordinary_step
            overshoots.append(measure.overshoot_pct(time, out, pulse))
            recoveries.append(measure.recovery_time(time, out, pulse, band, stop))
        figures += [("overload_overshoot_pct", max(overshoots)), ("overload_recovery_ns", max(recoveries) * 1e9)]
    return figures


LIN_STEP_DB = 1.0


def _lin(folder):
    # the smallest pulse is the reference; the figure is where the gain first moves 1 dB
    data = read_wrdata(folder / "lin.txt")
    pulses = measure.pulse_heights(data.scale, data.real("v(out)"), data.real("i(vpd)"))
    if len(pulses) < 3:
        raise PostError(f"lin.txt: {len(pulses)} pulses, at least 3 are expected")
    amplitudes = np.array([abs(pulse.current_step) for pulse in pulses])
    if np.any(np.diff(amplitudes) <= 0):
        raise PostError("lin.txt: pulse amplitudes do not rise")
    moved = np.abs(np.array([pulse.zt_dbohm for pulse in pulses]) - pulses[0].zt_dbohm)
    beyond = np.nonzero(moved > LIN_STEP_DB)[0]
    if beyond.size == 0:
        # no pulse moved 1 dB, so the largest one is a lower bound
        return [("lin_near_ua", amplitudes[-1] * 1e6), ("lin_near_bound", 1.0),
                ("lin_near_moved_db", float(moved[-1]))]
    i = int(beyond[0])
    a0, a1 = np.log(amplitudes[i - 1]), np.log(amplitudes[i])
    at = a0 + (LIN_STEP_DB - moved[i - 1]) / (moved[i] - moved[i - 1]) * (a1 - a0)
    return [("lin_near_ua", float(np.exp(at)) * 1e6), ("lin_near_bound", 0.0),
            ("lin_near_moved_db", float(moved[-1]))]


RANGE_BAND_V = 1e-3
RANGE_REFERENCE_S = 50e-6


def _state(range_high, near_high):
    return "near" if near_high else ("lo" if range_high else "hi")


def range_changes(time, pins):
    # a change is any crossing of either pin, judged against out 50 us after it; returns each
    # change's start, its reference time and its name (number, range before, range after)
    changes = []
    for level in pins:
        if level.max() - level.min() < 1.0:
            raise PostError("range.txt: a pin never changes")
        middle = 0.5 * (level.min() + level.max())
        changes += [float(time[i + 1]) for i in np.nonzero(np.diff(np.sign(level - middle)) != 0)[0]]
    changes = sorted(set(changes))
    if not changes:
        raise PostError("range.txt: no change of range or near")
    found = []
    for number, start in enumerate(changes, 1):
        reference = start + RANGE_REFERENCE_S
        stop = changes[number] if number < len(changes) else time[-1]
        if reference > stop + 1e-9:
            raise PostError(f"range.txt: change {number} at {start * 1e6:.3g} us has no 50 us of steady pins after it")
        if number < len(changes):
            # out is read before the next change's edge reaches it
            reference = min(reference, float(time[time < stop][-1]))
        before = [float(np.interp(start - 1e-7, time, level)) > 0.9 for level in pins]
        after = [float(np.interp(start + 1e-7, time, level)) > 0.9 for level in pins]
        found.append((start, reference, f"{number}_{_state(*before)}_{_state(*after)}"))
    return found


def _range(folder):
    data = read_wrdata(folder / "range.txt")
    time = data.scale
    out = data.real("v(out)")
    figures = []
    changes = range_changes(time, [data.real("v(range)"), data.real("v(near)")])
    for start, reference, name in changes:
        final = float(np.interp(reference, time, out))
        inside = (time >= start) & (time <= reference)
        settle = measure.settling_time(time[inside], out[inside], RANGE_BAND_V, start=start, final=final)
        glitch = float(np.max(np.abs(out[inside] - final)))
        figures += [(f"settle_{name}_us", settle * 1e6), (f"glitch_{name}_mv", glitch * 1e3)]
    settles = [value for key, value in figures if key.startswith("settle_")]
    return [("settle_us", max(settles))] + figures + _stop_after_changes(data, changes)


RANGE_STOP_GUARD_S = 10e-9


def _stop_after_changes(data, changes):
    # the last stop edge, either way, from each change until the next; none counts as 0;
    # a change's window opens a little before its pin edge is recorded
    time, stop = data.scale, data.real("v(stop)")
    if np.max(stop) - np.min(stop) < 1.0:
        return [("stop_after_change_us", 0.0)]
    half = 0.5 * (float(np.max(stop)) + float(np.min(stop)))
    edges = np.sort(np.concatenate((measure.crossings(time, stop, half, True),
                                    measure.crossings(time, stop, half, False))))
    opens = [start - RANGE_STOP_GUARD_S for start, _, _ in changes] + [float(time[-1])]
    figures = []
    for (start, _, name), first, end in zip(changes, opens, opens[1:]):
        inside = edges[(edges > first) & (edges <= end)]
        figures.append((f"stop_{name}_us", float(inside[-1] - start) * 1e6 if inside.size else 0.0))
    return [("stop_after_change_us", max(value for _, value in figures))] + figures


CMP_DELAY_A = 10e-6
CMP_JITTER_A = 5e-6
CMP_SWEEP_COUNT = 8
CMP_AMPLITUDE_TOLERANCE = 0.05
CMP_DETECT = 0.002
CMP_WINDOW_S = 500e-9
CMP_SLOPE_SPAN_S = 20e-12


def _noise_total(path):
    for line in _read_text(Path(path)).splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0].lower() == "onoise_total" and fields[1] == "=":
            value = _number(fields[2])
            if value is not None and math.isfinite(value) and value > 0:
                return value
    raise PostError(f"{Path(path).name}: no onoise_total")


def _stop_edges(time, stop, start, stop_time):
    inside = (time >= start) & (time <= stop_time)
    t, level = time[inside], stop[inside]
    half = 0.5 * float(np.max(stop))
    return measure.crossings(t, level, half, True), measure.crossings(t, level, half, False)


def _cmp(folder):
    data = read_wrdata(folder / "cmp.txt")
    time, stop = data.scale, data.real("v(stop)")
    stimulus = np.abs(data.real("i(vpd)"))
    decision = data.real("decision")
    if np.max(stop) < 1.0:
        raise PostError("cmp.txt: stop never rises")

    pulses = []
    for rise, fall, reach, drop in measure.pulse_times(time, stimulus, CMP_DETECT):
        top = (time >= reach) & (time <= drop)
        amplitude = float(np.median(stimulus[top])) if top.any() else float(np.max(stimulus))
        rises, falls = _stop_edges(time, stop, rise - 1e-9, rise + CMP_WINDOW_S)
        first = rises[0] if rises.size else None
        after = falls[falls > first] if first is not None else falls
        pulses.append({"start": rise, "amplitude": amplitude, "rise": first,
                       "fall": after[0] if after.size else None, "rises": rises.size})

    def near(target):
        found = [pulse for pulse in pulses if abs(pulse["amplitude"] / target - 1) < CMP_AMPLITUDE_TOLERANCE]
        if len(found) != 1:
            raise PostError(f"cmp.txt: {len(found)} pulses of {target * 1e6:g} uA, one is expected")
        return found[0]

    timed, jittered = near(CMP_DELAY_A), near(CMP_JITTER_A)
    sweep = [pulse for pulse in pulses if pulse is not timed and pulse is not jittered]
    if len(sweep) != CMP_SWEEP_COUNT:
        raise PostError(f"cmp.txt: {len(sweep)} sweep pulses, {CMP_SWEEP_COUNT} are expected")
    if any(later["amplitude"] <= earlier["amplitude"] for earlier, later in zip(sweep, sweep[1:])):
        raise PostError("cmp.txt: sweep amplitudes do not rise")

    figures = [("missed_pulses", float(sum(pulse["rise"] is None or pulse["fall"] is None for pulse in sweep)))]
    if timed["rise"] is not None:
        figures.append(("delay_ns", (timed["rise"] - timed["start"]) * 1e9))

    # walk and time over threshold need a stop pulse from every amplitude of the sweep
    if all(pulse["rise"] is not None and pulse["fall"] is not None for pulse in sweep):
        delays = np.array([pulse["rise"] - pulse["start"] for pulse in sweep])
        widths = np.array([pulse["fall"] - pulse["rise"] for pulse in sweep])
        figures.append(("walk_ns", float(np.ptp(delays)) * 1e9))
        figures.append(("tot_steps", float(np.count_nonzero(np.diff(widths) <= 0))))
        for pulse, delay, width in zip(sweep, delays, widths):
            label = f"{pulse['amplitude'] * 1e6:.3g}".replace(".", "p")
            figures += [(f"delay_{label}u_ns", delay * 1e9), (f"tot_{label}u_ns", width * 1e9)]
        figures.append(("extra_stops", float(sum(pulse["rises"] - 1 for pulse in sweep))))

    # rms noise at the decision node over its slope where it crosses zero in the 5 uA pulse
    window = (time >= jittered["start"] - 1e-9) & (time <= jittered["start"] + 20e-9)
    zero = measure.crossings(time[window], decision[window], 0.0, True)
    if zero.size:
        at = float(zero[0])
        span = CMP_SLOPE_SPAN_S
        slope = (np.interp(at + span, time, decision) - np.interp(at - span, time, decision)) / (2 * span)
        if slope > 0:
            noise = _noise_total(folder / "cmp_noise.txt")
            figures += [("jitter_ps", noise / slope * 1e12), ("decision_noise_mvrms", noise * 1e3),
                        ("decision_slope_mv_per_ns", slope * 1e-6)]
    return figures


CMP_THR_PINS = 5
CMP_ZERO_CODE = 8
CMP_REST_S = 0.25e-6
CMP_CODE_HELD_S = 0.5e-6


def _thresholds(path):
    # q above the baseline at the first stop rise of each code, after the rest before the ramp;
    # q is out less the fixed drop of the baseline's sink, so q - base is out above its own
    # low-pass; the code is read from the thr pins
    data = read_wrdata(path)
    time, stop = data.scale, data.real("v(stop)")
    across = data.real("v(xdut.xcmp.q)") - data.real("v(xdut.xcmp.base)")
    pins = [data.real(f"v(thr{bit})") for bit in range(CMP_THR_PINS)]
    high = 0.5 * max(float(np.max(pin)) for pin in pins)
    codes = sum((pin > high).astype(int) << bit for bit, pin in enumerate(pins))
    changes = np.concatenate(([0], np.nonzero(np.diff(codes))[0] + 1, [time.size]))
    found = {}
    for first, last in zip(changes[:-1], changes[1:]):
        # the pins pass through other codes for a sample or two while they switch
        if time[last - 1] - time[first] < CMP_CODE_HELD_S:
            continue
        code = int(codes[first])
        t, level = time[first:last], stop[first:last]
        rises = measure.crossings(t, level, 0.5 * float(np.max(stop)), True)
        rises = rises[rises > time[first] + CMP_REST_S]
        if code in found:
            raise PostError(f"{path.name}: code {code} appears twice")
        found[code] = float(np.interp(rises[0], time, across)) if rises.size else None
    return found


def _cmpstep(folder):
    found = _thresholds(folder / "cmpstep.txt")
    figures = []
    for code in sorted(found):
        if found[code] is not None:
            figures.append((f"thr_{code}_mv", found[code] * 1e3))
    for code in range(1, 2 ** CMP_THR_PINS):
        below, above = found.get(code - 1), found.get(code)
        if below is not None and above is not None:
            figures.append(("step_mv", (above - below) * 1e3))
    return figures


def _cmpoffset(folder):
    found = _thresholds(folder / "cmpoffset.txt")
    if found.get(CMP_ZERO_CODE) is None:
        return []
    return [("offset_mv", found[CMP_ZERO_CODE] * 1e3)]


STARTUP_FIRST_SAMPLE_S = 1e-7


STARTUP_IN_BAND_V = 0.02


def _startup(folder):
    # in is judged as well as out, since a latched input stage can leave out settled
    figures, settles, levels, irefs = [], [], [], []
    for name in ("hi", "lo", "near"):
        data = read_wrdata(folder / f"startup_{name}.txt")
        # a transient with uic writes no sample at t = 0, so the record opens one step after the ramp starts
        first = float(data.scale[0])
        if first > STARTUP_FIRST_SAMPLE_S:
            raise PostError(f"startup_{name}.txt opens at {first:g} s, later than the ramp's start")
        out_time = first + measure.settling_time(data.scale, data.real("v(out)"), STARTUP_BAND_V, start=first)
        in_time = first + measure.settling_time(data.scale, data.real("v(in)"), STARTUP_IN_BAND_V, start=first)
        level = float(data.real("v(in)")[-1])
        irefs.append(float(np.max(data.real("v(iref)"))))
        settles.append(max(out_time, in_time))
        levels.append(level)
        figures += [(f"settle_{name}_us", out_time * 1e6), (f"settle_in_{name}_us", in_time * 1e6),
                    (f"in_{name}_v", level)]

    # a start in the near range leaves sink unset unless the power-up hold has set it
    data = read_wrdata(folder / "startup_change.txt")
    time, out = data.scale, data.real("v(out)")
    near = data.real("v(near)")
    falls = np.nonzero((near[:-1] > 0.5 * near.max()) & (near[1:] <= 0.5 * near.max()))[0]
    if near.max() < 1.0 or falls.size != 1:
        raise PostError("startup_change.txt: the near pin must fall once")
    change = float(time[falls[0] + 1])
    reference = change + RANGE_REFERENCE_S
    if reference > time[-1]:
        raise PostError("startup_change.txt: the record ends less than 50 us after the change")
    inside = (time >= change) & (time <= reference)
    final = float(np.interp(reference, time, out))
    settle = measure.settling_time(time[inside], out[inside], RANGE_BAND_V, start=change, final=final)
    figures.append(("change_settle_us", settle * 1e6))
    return [("settle_us", max(settles) * 1e6), ("in_min_v", min(levels)), ("iref_max_v", max(irefs))] + figures


BENCHES = {
    "ac": _ac,
    "input": _input,
    "postamp": _postamp,
    "loop": _loop,
    "servo": _servo,
    "noise": _noise,
    "pulse": _pulse,
    "startup": _startup,
    "range": _range,
    "lin": _lin,
    "cmp": _cmp,
    "cmpstep": _cmpstep,
    "cmpoffset": _cmpoffset,
}


def run(bench, folder):
    lines = []
    for item in BENCHES[bench](Path(folder)):
        if isinstance(item, str):
            lines.append(item)
            continue
        name, value = item
        if not math.isfinite(value):
            raise PostError(f"{name} is not a finite number")
        lines.append(f"{name} = {value:.6g}")
    return lines


def bench_and_folder(prog, description, benches, argv):
    # a post script's command line: the bench, and the folder its deck wrote
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("bench", choices=sorted(benches))
    parser.add_argument("--dir", help="folder of the deck's files (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("no folder: give --dir or set SIGNOFF_DIR")
    return args, folder


def main(argv=None):
    args, folder = bench_and_folder("python3 -m agor.post",
                                    "Print the figures of one AGOR bench from the files its deck wrote.",
                                    BENCHES, argv)
    try:
        lines = run(args.bench, folder)
    except ValueError as error:
        print(f"post {args.bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
