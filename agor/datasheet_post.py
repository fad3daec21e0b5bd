import math
import sys
from pathlib import Path

import numpy as np

from agor import measure
from agor.post import NOISE_BAND_HZ, PostError, bench_and_folder, read_wrdata

RANGES = ("hi", "lo")
LOWCUT_MIDBAND_HZ = 10e6
DEVIATION_DB = 1.0
DEVIATION_STEP = 1.1
PULSE_DETECT_A = 1e-8
# the servo's tail after an overload sits near 1 mV for some 0.4 us in the high range, so a
# 1 mV band would make the figure jump between corners
RECOVERY_BAND_V = 2e-3
AMBIENT_BAND_V = 0.02
DENSITIES_HZ = ((10e6, "10m"), (100e6, "100m"))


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


def recovery_after(time, v, stimulus, band=RECOVERY_BAND_V):
    pulses = measure.pulse_heights(time, v, stimulus)
    if len(pulses) != 1:
        raise ValueError(f"{len(pulses)} pulses in the record, one is expected")
    return measure.recovery_time(time, v, pulses[0], band)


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
            recovery = recovery_after(data.scale, data.real("v(out)"), data.real("i(vpd)"))
            return [(f"recovery_{name}_ns", recovery * 1e9)]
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


BENCHES = {
    "lowcut": _lowcut,
    "swing": _swing,
    "overload": _overload,
    "noise_lo": _noise_lo,
    "ambient_max": _ambient_max,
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
