import math
import sys
from pathlib import Path

import numpy as np

from agor import measure, post
from agor.post import NOISE_BAND_HZ, PostError, bench_and_folder, read_wrdata

RANGES = ("hi", "lo")
LOWCUT_MIDBAND_HZ = 10e6
DEVIATION_DB = 1.0
DEVIATION_STEP = 1.1
PULSE_DETECT_A = 1e-8
# the fast part of the recovery ends within 2 mV; the servo's tail then sits near 1 mV for some
# 0.4 us in the high range, so the time to 1 mV jumps between corners and both are given
RECOVERY_BANDS_V = ((2e-3, "2mv"), (1e-3, "1mv"))
AMBIENT_BAND_V = 0.02
DENSITIES_HZ = ((10e6, "10m"), (100e6, "100m"))
SETTLED_WINDOW_S = 0.5e-6
SETTLED_DRIFT_V = 1e-3
DELAY_HZ = ((10e6, "10m"), (100e6, "100m"))
ZOUT_HZ = ((1e6, "1m"), (100e6, "100m"))
RISE_LEVELS = (0.1, 0.9)
GLITCH_BEFORE_S = 0.1e-6
GLITCH_AFTER_S = 1e-6


# spectra

def value_at(freq, y, at):
    # straight in log-log between the neighbouring samples
    freq = np.asarray(freq, dtype=float)
    y = np.asarray(y, dtype=float)
    if freq.shape != y.shape or freq.size < 2:
        raise ValueError("scale and trace differ in length, or hold fewer than two points")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError("frequency is not positive and strictly increasing")
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at:g} Hz lies outside the sweep ({freq[0]:g} to {freq[-1]:g} Hz)")
    if np.any(~np.isfinite(y)) or np.any(y <= 0):
        raise ValueError("trace holds a value that is not positive")
    return float(np.exp(np.interp(math.log(at), np.log(freq), np.log(y))))


def low_cutoff(freq, z, at=LOWCUT_MIDBAND_HZ):
    # the highest frequency below midband where the response is 3 dB down
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(z))
    ref = value_at(freq, magnitude, at)
    below = freq < at
    f = np.concatenate((freq[below], [at]))
    m = np.concatenate((magnitude[below], [ref]))
    level = ref * measure.HALF_POWER
    down = np.nonzero(m <= level)[0]
    if down.size == 0:
        raise ValueError(f"response stays within 3 dB of its level at {at:g} Hz down to {f[0]:g} Hz")
    i = int(down[-1])
    if m[i] == level:
        return float(f[i])
    fraction = math.log(level / m[i]) / math.log(m[i + 1] / m[i])
    return float(math.exp(math.log(f[i]) + fraction * math.log(f[i + 1] / f[i])))


# pulses

def staircase(time, v, stimulus, detect=PULSE_DETECT_A):
    # each pulse is measured in its own window, so the largest pulse does not hide the smallest
    time = np.asarray(time, dtype=float)
    stimulus = np.asarray(stimulus, dtype=float)
    v = np.asarray(v, dtype=float)
    if time.shape != stimulus.shape or time.shape != v.shape:
        raise ValueError("time, output and stimulus differ in length")
    active = np.abs(stimulus - stimulus[0]) > detect
    if active[0]:
        raise ValueError("record opens inside a pulse")
    starts = np.nonzero(~active[:-1] & active[1:])[0] + 1
    stops = np.nonzero(active[:-1] & ~active[1:])[0] + 1
    if starts.size == 0:
        raise ValueError("stimulus holds no pulse")
    if stops.size < starts.size:
        raise ValueError(f"pulse at {time[starts[-1]]:g} s is still on at the end of the record")

    cuts = [time[0]]
    cuts += [0.5 * (time[stop] + time[start]) for stop, start in zip(stops[:-1], starts[1:])]
    cuts.append(time[-1])
    pulses = []
    for low, high in zip(cuts[:-1], cuts[1:]):
        inside = (time >= low) & (time <= high)
        found = measure.pulse_heights(time[inside], v[inside], stimulus[inside])
        if len(found) != 1:
            raise ValueError(f"{len(found)} pulses between {low:g} and {high:g} s, one is expected")
        pulses.append(found[0])
    return pulses


def deviation_point(amplitudes, steps, limit_db=DEVIATION_DB, largest_step=DEVIATION_STEP):
    # the smallest pulse sets the small-signal transimpedance; the channel's pulse gain first
    # expands, as the pulse takes M11's current away and its g_m falls, and an output step that
    # has turned against the pulse counts as compressed beyond any level
    amplitudes = np.asarray(amplitudes, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if amplitudes.shape != steps.shape or amplitudes.size < 2:
        raise ValueError("amplitudes and steps differ in length, or hold fewer than two pulses")
    if np.any(~np.isfinite(amplitudes)) or np.any(~np.isfinite(steps)):
        raise ValueError("amplitudes or steps hold NaN or infinity")
    if amplitudes[0] == 0 or np.any(np.diff(np.abs(amplitudes)) <= 0):
        raise ValueError("pulse amplitudes do not grow from pulse to pulse")
    small = steps[0] / amplitudes[0]
    if small == 0:
        raise ValueError("the smallest pulse does not move the output")

    ratio = (steps / amplitudes) / small
    low, high = 10 ** (-limit_db / 20), 10 ** (limit_db / 20)
    beyond = np.nonzero((ratio <= low) | (ratio >= high))[0]
    if beyond.size == 0:
        raise ValueError(f"transimpedance stays within {limit_db:g} dB up to {abs(amplitudes[-1]):g} A")
    i = int(beyond[0])
    size = np.abs(amplitudes)
    if size[i] / size[i - 1] > largest_step:
        raise ValueError(f"pulses of {size[i - 1]:g} and {size[i]:g} A bracket the {limit_db:g} dB point, "
                         f"more than {100 * (largest_step - 1):.0f} % apart")

    x0, x1 = math.log(size[i - 1]), math.log(size[i])
    target = high if ratio[i] >= high else low
    if ratio[i] > 0:
        y0, y1, level = math.log(ratio[i - 1]), math.log(ratio[i]), math.log(target)
    else:
        y0, y1, level = ratio[i - 1], ratio[i], target
    at = math.exp(x0 + (level - y0) / (y1 - y0) * (x1 - x0))
    return at, abs(small)


def single_pulse(time, v, stimulus):
    pulses = measure.pulse_heights(time, v, stimulus)
    if len(pulses) != 1:
        raise ValueError(f"{len(pulses)} pulses in the record, one is expected")
    return pulses[0]


def recovery_after(time, v, stimulus, band):
    return measure.recovery_time(time, v, single_pulse(time, v, stimulus), band)


def rise_time(time, v, stimulus, levels=RISE_LEVELS):
    # between the first crossings of 10 % and 90 % of the step, from the pulse's own baseline
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    pulse = single_pulse(time, v, stimulus)
    step = pulse.top - pulse.baseline
    inside = (time >= pulse.first) & (time <= pulse.end)
    t, y = time[inside], (v[inside] - pulse.baseline) / step
    crossings = []
    for level in levels:
        above = np.nonzero((y[:-1] < level) & (y[1:] >= level) & (t[1:] > pulse.start))[0]
        if above.size == 0:
            raise ValueError(f"output never reaches {100 * level:g} % of its step")
        i = int(above[0])
        crossings.append(t[i] + (level - y[i]) / (y[i + 1] - y[i]) * (t[i + 1] - t[i]))
    return crossings[1] - crossings[0]


# responses

def group_delay(freq, z, at):
    # minus the slope of the unwrapped phase against angular frequency, straight between samples
    freq = np.asarray(freq, dtype=float)
    z = np.asarray(z)
    if freq.shape != z.shape or freq.size < 3:
        raise ValueError("scale and response differ in length, or hold fewer than three points")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequency is not positive and strictly increasing")
    if not np.all(np.isfinite(z)) or np.any(z == 0):
        raise ValueError("response holds a zero or a value that is not finite")
    if not freq[0] < at < freq[-1]:
        raise ValueError(f"{at:g} Hz lies outside the sweep ({freq[0]:g} to {freq[-1]:g} Hz)")
    delay = -np.diff(np.unwrap(np.angle(z))) / (2 * math.pi * np.diff(freq))
    middle = np.sqrt(freq[:-1] * freq[1:])
    return float(np.interp(math.log(at), np.log(middle), delay))


# levels and pins

def settled_level(time, v, window=SETTLED_WINDOW_S, drift=SETTLED_DRIFT_V):
    # the mean over the last window, which must be flat to within the drift
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    if time.shape != v.shape or time.size < 2:
        raise ValueError("time and trace differ in length, or hold fewer than two points")
    if time[-1] - time[0] < 2 * window:
        raise ValueError(f"record of {time[-1] - time[0]:g} s is shorter than twice the {window:g} s window")
    last = time >= time[-1] - window
    if np.any(~np.isfinite(v[last])):
        raise ValueError("trace holds NaN or infinity")
    moved = float(np.max(v[last]) - np.min(v[last]))
    if moved > drift:
        raise ValueError(f"level moves by {moved * 1e3:.3g} mV in the last {window * 1e6:g} us, "
                         f"more than {drift * 1e3:g} mV")
    return float(np.trapezoid(v[last], time[last]) / (time[last][-1] - time[last][0]))


def pin_threshold(pin, decoded, supply, follows):
    # the pin's level where the decoded line crosses half the supply, once on the way up
    # and once on the way down
    pin = np.asarray(pin, dtype=float)
    decoded = np.asarray(decoded, dtype=float)
    supply = np.asarray(supply, dtype=float)
    if not pin.shape == decoded.shape == supply.shape or pin.size < 2:
        raise ValueError("pin, decoded line and supply differ in length, or hold fewer than two points")
    half = supply / 2
    high = decoded > half
    changes = np.nonzero(high[:-1] != high[1:])[0]
    if changes.size != 2:
        raise ValueError(f"decoded line changes {changes.size} times, twice is expected")
    peak = int(np.argmax(pin))
    levels = []
    for i in changes:
        d0, d1 = decoded[i] - half[i], decoded[i + 1] - half[i + 1]
        fraction = d0 / (d0 - d1)
        levels.append(float(pin[i] + fraction * (pin[i + 1] - pin[i])))
    if not changes[0] < peak <= changes[1]:
        raise ValueError("decoded line does not change once on each side of the pin's peak")
    if follows != bool(high[changes[0] + 1]):
        raise ValueError("decoded line moves against the pin")
    return levels[0], levels[1]


def glitches(time, v, pin, before=GLITCH_BEFORE_S, after=GLITCH_AFTER_S):
    # at each pin edge, the largest excursion of out from its mean just before the edge
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    pin = np.asarray(pin, dtype=float)
    if not time.shape == v.shape == pin.shape or time.size < 2:
        raise ValueError("time, output and pin differ in length, or hold fewer than two points")
    high = pin > 0.5 * np.max(pin)
    edges = np.nonzero(high[:-1] != high[1:])[0]
    found = []
    for i in edges:
        edge = float(time[i])
        if edge - before < time[0] or edge + after > time[-1]:
            raise ValueError(f"range edge at {edge:g} s lacks {before:g} s before it or {after:g} s after it")
        quiet = (time >= edge - before) & (time <= edge)
        level = float(np.trapezoid(v[quiet], time[quiet]) / (time[quiet][-1] - time[quiet][0]))
        window = (time > edge) & (time <= edge + after)
        excursion = v[window] - level
        j = int(np.argmax(np.abs(excursion)))
        found.append(("lo" if high[i + 1] else "hi", float(excursion[j])))
    return found


# dc sweeps

def ambient_limit(ambient, out, band=AMBIENT_BAND_V):
    # returns the limit and whether the output was still inside the band at the end of the sweep
    ambient = np.asarray(ambient, dtype=float)
    out = np.asarray(out, dtype=float)
    if ambient.shape != out.shape or ambient.size < 2:
        raise ValueError("sweep and output differ in length, or hold fewer than two points")
    if np.any(np.diff(ambient) <= 0):
        raise ValueError("ambient is not strictly increasing")
    if abs(ambient[0]) > 1e-12:
        raise ValueError(f"sweep starts at {ambient[0]:g} A, not at zero ambient")
    if np.any(~np.isfinite(out)):
        raise ValueError("output holds NaN or infinity")
    shift = np.abs(out - out[0])
    outside = np.nonzero(shift > band)[0]
    if outside.size == 0:
        return float(ambient[-1]), True
    i = int(outside[0])
    fraction = (band - shift[i - 1]) / (shift[i] - shift[i - 1])
    return float(ambient[i - 1] + fraction * (ambient[i] - ambient[i - 1])), False


# benches

def _lowcut(folder):
    for name in RANGES:
        def figures(name=name):
            data = read_wrdata(folder / f"lowcut_{name}.txt")
            return [(f"cutoff_{name}_khz", low_cutoff(data.scale, data.complex("v(out)")) / 1e3)]
        yield figures


def _swing(folder):
    for name in RANGES:
        def figures(name=name):
            data = read_wrdata(folder / f"swing_{name}.txt")
            pulses = staircase(data.scale, data.real("v(out)"), data.real("i(vpd)"))
            steps = [pulse.output_step for pulse in pulses]
            at, _ = deviation_point([pulse.current_step for pulse in pulses], steps)
            swing = max(abs(step) for step in steps)
            return [(f"out_dc_{name}_v", pulses[0].baseline), (f"in_1db_{name}_ua", at * 1e6),
                    (f"swing_{name}_mv", swing * 1e3)]
        yield figures


def _overload(folder):
    for name in RANGES:
        def figures(name=name):
            data = read_wrdata(folder / f"overload_{name}.txt")
            found = []
            for band, label in RECOVERY_BANDS_V:
                recovery = recovery_after(data.scale, data.real("v(out)"), data.real("i(vpd)"), band)
                found.append((f"recovery_{label}_{name}_ns", recovery * 1e9))
            return found
        yield figures


def _noise_lo(folder):
    for name in RANGES:
        def figures(name=name):
            data = read_wrdata(folder / f"noise_{name}.txt")
            density = data.real("inoise_spectrum")
            found = []
            if name == "lo":
                found.append(("noise_lo_na", measure.noise_integral(data.scale, density, *NOISE_BAND_HZ) * 1e9))
            for at, label in DENSITIES_HZ:
                found.append((f"density_{name}_{label}_pa", value_at(data.scale, density, at) * 1e12))
            return found
        yield figures


def _ambient_max(folder):
    for name in RANGES:
        def figures(name=name):
            data = read_wrdata(folder / f"ambient_{name}.txt")
            limit, held = ambient_limit(data.scale, data.real("v(out)"))
            figure = f"ambient_max_{name}_ua"
            found = [(figure, limit * 1e6)]
            if held:
                found.append(f"{figure}: lower bound, out stays within {AMBIENT_BAND_V * 1e3:g} mV "
                             f"to the end of the sweep")
            return found
        yield figures


def _in_dc(folder):
    for name in RANGES:
        def figures(name=name):
            data = read_wrdata(folder / f"in_dc_{name}.txt")
            return [(f"in_dc_{name}_v", settled_level(data.scale, data.real("v(in)")))]
        yield figures


def _thresholds(folder):
    # rngb is the inverse of range, nr follows near
    for pin, decoded, follows in (("range", "v(xdut.xcore.rngb)", False), ("near", "v(xdut.xcore.nr)", True)):
        def figures(pin=pin, decoded=decoded, follows=follows):
            data = read_wrdata(folder / f"threshold_{pin}.txt")
            up, down = pin_threshold(data.real(f"v({pin})"), data.real(decoded), data.real("v(vdd)"), follows)
            return [(f"vth_{pin}_rise_v", up), (f"vth_{pin}_fall_v", down)]
        yield figures


def _gain_lo(folder):
    def figures():
        data = read_wrdata(folder / "gain_lo.txt")
        z = data.complex("v(out)")
        _, level = measure.midband(data.scale, z, post.MIDBAND_HZ)
        return [("gain_lo_dbohm", level)]
    yield figures


def _delay(folder):
    for name in RANGES:
        def response(name=name):
            data = read_wrdata(folder / f"delay_ac_{name}.txt")
            z = data.complex("v(out)")
            return [(f"delay_{name}_{label}_ns", group_delay(data.scale, z, at) * 1e9) for at, label in DELAY_HZ]

        def step(name=name):
            data = read_wrdata(folder / f"delay_tran_{name}.txt")
            return [(f"rise_{name}_ns", rise_time(data.scale, data.real("v(out)"), data.real("i(vpd)")) * 1e9)]
        yield response
        yield step


def _zout(folder):
    for name in RANGES:
        def figures(name=name):
            data = read_wrdata(folder / f"zout_{name}.txt")
            magnitude = np.abs(data.complex("v(out)"))
            return [(f"zout_{name}_{label}_ohm", value_at(data.scale, magnitude, at)) for at, label in ZOUT_HZ]
        yield figures


def _glitch(folder):
    def figures():
        data = read_wrdata(folder / "glitch.txt")
        found = glitches(data.scale, data.real("v(out)"), data.real("v(range)"))
        targets = [target for target, _ in found]
        if sorted(targets) != ["hi", "lo"]:
            raise ValueError(f"range edges to {', '.join(targets) or 'nothing'}, one to each range is expected")
        return [(f"glitch_to_{target}_mv", excursion * 1e3) for target, excursion in found]
    yield figures


BENCHES = {
    "lowcut": _lowcut,
    "swing": _swing,
    "overload": _overload,
    "noise_lo": _noise_lo,
    "ambient_max": _ambient_max,
    "in_dc": _in_dc,
    "thresholds": _thresholds,
    "gain_lo": _gain_lo,
    "delay": _delay,
    "zout": _zout,
    "glitch": _glitch,
}


def run(bench, folder):
    # a group that fails loses its own figures only, and is reported
    lines, failures = [], []
    for group in BENCHES[bench](Path(folder)):
        try:
            found = group()
            for item in found:
                if not isinstance(item, str) and not math.isfinite(item[1]):
                    raise PostError(f"{item[0]} is not a finite number")
        except ValueError as error:
            failures.append(str(error))
            continue
        for item in found:
            lines.append(item if isinstance(item, str) else f"{item[0]} = {item[1]:.6g}")
    return lines, failures


def main(argv=None):
    args, folder = bench_and_folder("python3 -m agor.datasheet_post",
                                    "Print the figures of one AGOR datasheet bench from the files its deck wrote.",
                                    BENCHES, argv)
    lines, failures = run(args.bench, folder)
    if lines:
        print("\n".join(lines))
    for failure in failures:
        print(f"datasheet_post {args.bench}: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
