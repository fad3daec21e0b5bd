import argparse
import json
import math
import shlex
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from agor import snr, timing
from agor.crossings import list_table

# case and its range
CASES = {"hi": "hi", "lo": "lo", "hi_amb20": "hi"}
RANGE_NAMES = {"hi": "high range", "lo": "low range"}
OVERLOAD_UA = {"hi": 20.0, "lo": 80.0}

PULSES = 2000
LEVELS = 10
SPACING = 250e-9
FIRST = 10e-6
WINDOW = 20e-9
STEP = 0.125e-9
COUNT = 2**22
SEED = 1

# leading edge at the comparator, eight amplitudes as the cmp_walk row takes them
WALK_CASE = "hi_amb20"
WALK_AMPLITUDES = 2e-6 * 100 ** (np.arange(8) / 7)
WALK_PULSES = 200
WALK_SEED = 2


@dataclass(frozen=True)
class Level:
    amplitude: float
    noiseless: float
    mean: float
    deviation: float
    snr_db: float
    measured_db: float


@dataclass(frozen=True)
class Train:
    ambient: float
    gain: float
    rms: float
    floor: float
    levels: list


def pulse_heights(record, step, starts, window, polarity=1.0):
    # largest sample from each start to window later, measured along polarity
    record = snr.real_record(record, "record")
    step, window = snr.positive(step, "time step"), snr.positive(window, "window")
    if polarity not in (1, -1):
        raise ValueError(f"polarity must be 1 or -1, got {polarity!r}")
    starts = snr.real_record(np.atleast_1d(starts), "pulse starts", points=1)
    if np.any(np.diff(starts) < window):
        raise ValueError(f"pulse starts are out of order or closer than the {window:g} s window")

    first = np.ceil(starts / step - 1e-9).astype(int)
    last = np.floor((starts + window) / step + 1e-9).astype(int)
    if np.min(last - first) < 1:
        raise ValueError(f"window of {window:g} s holds fewer than two samples of {step:g} s")
    if first[0] < 0 or last[-1] >= record.size:
        raise ValueError(f"pulse windows from {starts[0]:g} to {starts[-1] + window:g} s run outside "
                         f"the record of {(record.size - 1) * step:g} s")
    index = first[:, None] + np.arange(np.max(last - first) + 1)
    inside = index <= last[:, None]
    values = polarity * record[np.where(inside, index, first[:, None])]
    return np.max(np.where(inside, values, -np.inf), axis=1)


def run_case(channel, overload, seed=SEED, pulses=PULSES, levels=LEVELS, count=COUNT):
    overload = snr.positive(overload, "overload amplitude")
    if pulses % levels:
        raise ValueError(f"{pulses} pulses do not split into {levels} equal steps")

    # isolated pulse and noise in the band
    unit = 1e-6
    peak, polarity, index = snr.peak_of(snr.filtered_pulse(channel, unit, step=STEP))
    if not 0 <= index * STEP - snr.SNR_START <= WINDOW:
        raise ValueError(f"the filtered pulse peaks {(index * STEP - snr.SNR_START) * 1e9:.3g} ns after "
                         f"its start, outside the {WINDOW * 1e9:g} ns window")
    gain = peak / unit
    _, _, noise = snr.channel_noise(channel, count, STEP, seed)
    noise = snr.band_pass(noise, STEP)
    rms = float(np.sqrt(np.mean(noise ** 2)))
    if rms == 0:
        raise ValueError("channel has no noise in the band")
    floor = rms / gain
    if not floor < overload:
        raise ValueError(f"the floor of {floor * 1e6:.4g} uA is not below the overload amplitude "
                         f"of {overload * 1e6:.4g} uA")

    # the train
    amplitudes = np.geomspace(floor, overload, levels)
    starts = FIRST + SPACING * np.arange(pulses)
    current = snr.pulse_record(count, STEP, starts, np.repeat(amplitudes, pulses // levels))
    clean = snr.response(channel, current, STEP, band=(snr.BAND_LOW, snr.BAND_HIGH))
    noiseless = pulse_heights(clean, STEP, starts, WINDOW, polarity).reshape(levels, -1)
    heights = pulse_heights(clean + noise, STEP, starts, WINDOW, polarity).reshape(levels, -1)

    rows = []
    for amplitude, expected, measured in zip(amplitudes, noiseless, heights):
        mean, deviation = float(np.mean(measured)), float(np.std(measured, ddof=1))
        ratio = 20 * math.log10(mean / deviation) if mean > 0 and deviation > 0 else math.nan
        rows.append(Level(float(amplitude), float(np.mean(expected)), mean, deviation,
                          20 * math.log10(amplitude * gain / rms), ratio))
    return Train(snr.ambient(channel), gain, rms, floor, rows)


def run_walk(channel, comparator, seed=WALK_SEED, pulses=WALK_PULSES, count=COUNT):
    return timing.walk(channel, comparator, WALK_AMPLITUDES, pulses, seed, step=STEP, count=count)


# document

def read_comparator(path):
    try:
        raw = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"cannot read the comparator from {path}: {error}") from None
    if not isinstance(raw, dict) or "comparator" not in raw:
        raise ValueError(f"{path} has no comparator parameters")
    return timing.comparator_from_raw(raw["comparator"], f"{path}: comparator")


def read_corner(path):
    try:
        raw = json.loads(Path(path).read_text())
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not JSON: {error}") from None
    corner = raw.get("corner") if isinstance(raw, dict) else None
    if not isinstance(corner, str) or not corner:
        raise ValueError(f"{path} names no corner")
    return corner


def _number(value):
    return f"{value:.4g}" if math.isfinite(value) else "none"


def _decibels(value):
    return f"{value:.2f}" if math.isfinite(value) else "none"


def case_table(train):
    rows = [[_number(level.amplitude * 1e6), _number(level.noiseless * 1e3), _number(level.mean * 1e3),
             _number(level.deviation * 1e3), _decibels(level.snr_db), _decibels(level.measured_db)]
            for level in train.levels]
    header = ["amplitude (uA)", "noiseless height (mV)", "mean height (mV)", "deviation (mV)",
              "SNR (dB)", "mean over deviation (dB)"]
    return list_table(header, rows, [14, 16, 16, 14, 10, 16])


def case_text(case, train):
    return (f"In case {case} ({RANGE_NAMES[CASES[case]]}, {train.ambient * 1e6:.3g} uA of ambient) "
            f"the isolated pulse peaks at {train.gain * 1e-3:.4g} mV per uA after the filter, the "
            f"filtered noise is {train.rms * 1e3:.4g} mV rms, and the floor is {train.floor * 1e6:.4g} uA.")


def walk_table(result):
    rows = [[_number(amplitude * 1e6), _number(delay * 1e9), _number(jitter * 1e12), _number(tot * 1e9),
             _number(corrected * 1e12), str(int(missed))]
            for amplitude, delay, jitter, tot, corrected, missed in zip(
                result.amplitudes, result.delay, result.jitter, result.tot, result.corrected, result.missed)]
    header = ["amplitude (uA)", "delay (ns)", "jitter (ps rms)", "time over threshold (ns)",
              "corrected delay (ps)", "pulses missed"]
    return list_table(header, rows, [14, 12, 14, 18, 18, 12])


def walk_text(comparator, result):
    return (f"At the comparator ({comparator.v_th * 1e3:.3g} mV threshold, {comparator.v_hys * 1e3:.3g} mV "
            f"of hysteresis, {comparator.t_d * 1e9:.3g} ns of delay after the input crossing) the leading "
            f"edge walks {result.walk * 1e9:.3g} ns from {result.amplitudes[0] * 1e6:.3g} uA to "
            f"{result.amplitudes[-1] * 1e6:.3g} uA, and {result.corrected_walk * 1e12:.3g} ps are left after "
            "the correction by time over threshold.")


def write_document(path, command, date, overload, corners, failures, unread=0):
    text = [
        "Pulse train through the small-signal model",
        "==========================================",
        "",
        f"The small-signal model of each corner receives a train of {PULSES} photodiode pulses in "
        "each of its cases, hi and lo at the ambient current of their operating points and hi_amb20 "
        "at 20 uA of ambient. "
        f"Every pulse is a trapezoid with {snr.PULSE_EDGE * 1e9:g} ns edges and "
        f"{snr.PULSE_WIDTH * 1e9:g} ns width at half height, and the pulses start "
        f"{SPACING * 1e9:g} ns apart. "
        f"Their amplitude rises in {LEVELS} geometric steps of {PULSES // LEVELS} pulses from the floor "
        f"to the overload amplitude of the range, which was {overload['hi']:g} uA in the high range "
        f"and {overload['lo']:g} uA in the low range. "
        "The floor is the amplitude whose filtered peak equals the rms of the filtered noise.",
        "",
        "The pulse current is taken through the channel's transimpedance, seeded noise is added, and "
        "the sum is passed through an ideal band-pass from 1 MHz to 150 MHz applied by FFT. "
        "The noise density is the channel's own output noise plus the shot noise of the ambient "
        f"current (2 q I at the input, through the transimpedance), drawn with seed {SEED}. "
        f"The record is {COUNT} samples of {STEP * 1e12:g} ps. "
        "The measured height of a pulse is the largest filtered output within "
        f"{WINDOW * 1e9:g} ns of the pulse's start, taken in the direction of the noiseless response. "
        "Each step gives the mean and standard deviation of the measured heights beside the mean "
        "height of the noiseless train. "
        "The SNR is the filtered peak of an isolated pulse of that amplitude over the rms of the "
        "filtered noise, so the first step is at 0 dB. "
        "Near the floor the mean height lies above the noiseless height, because the largest sample "
        "of a noisy window is biased upwards.",
        "",
        "The model is linear and carries no overload behaviour. "
        "Every height scales with the amplitude. On the transistors the pulse gain expands as a pulse "
        "takes M11's current away, by 1 dB near 9 uA in the high range (in_1db in the datasheet), so "
        "the steps above the channel's 1 dB point show what a linear channel would give and nothing "
        "about the transistors there.",
        "",
        "The comparator's part of the model takes out minus its baseline (the baseline filter's time "
        "constant tau_b) through the input's band limit f_c and the preamplifier's pole f_p, adds the "
        "comparator's own input noise, and fires where that decision crosses the threshold v_th. "
        f"A second train in case {WALK_CASE} gives {WALK_PULSES} pulses at each of "
        f"{WALK_AMPLITUDES.size} amplitudes from {WALK_AMPLITUDES[0] * 1e6:g} uA to "
        f"{WALK_AMPLITUDES[-1] * 1e6:g} uA, geometric, with seed {WALK_SEED} and noise from "
        f"{timing.RICE_LOW_HZ:g} Hz to the Nyquist frequency over the full band. "
        "The delay runs from the photocurrent's 50 % to the threshold crossing, plus the comparator's "
        "delay t_d. The time over threshold ends where the decision falls below v_th less the "
        "hysteresis. The noiseless train gives the table of delay against time over threshold, and the "
        "corrected delay of each noisy pulse is its delay less the table's delay at its time over "
        "threshold. The walk is the spread of the mean delays over the amplitudes, before and after "
        "the correction. "
        "Above the channel's 1 dB point the linear model keeps scaling the pulse where the transistors "
        "saturate, so the walk at the large amplitudes is a linear channel's.",
        "",
        "This file is generated by ``make pulse-train`` from the parameter files that the model bench "
        "writes for each corner. It is run by hand, outside CI. It was made on "
        f"{date} by::",
        "",
        f"    {command}",
        "",
    ]

    for corner, source, cases in corners:
        text += [corner, "-" * len(corner), "", f"Parameters from {source}.", ""]
        for case, outcome in cases:
            if isinstance(outcome, Train):
                text += [case_text(case, outcome), "", *case_table(outcome), ""]
            elif isinstance(outcome, tuple):
                text += [walk_text(*outcome), "", *walk_table(outcome[1]), ""]
            else:
                text += [f"Case {case} failed ({outcome}).", ""]

    text += ["Failures", "--------", ""]
    # a parameter file that could not be read counts as one run
    total = sum(len(cases) for _, _, cases in corners) + unread
    if failures:
        text.append(f"{len(failures)} of {total} runs failed:")
        text.append("")
        text += [f"- {item}" for item in failures]
    else:
        text.append(f"None of the {total} runs failed.")
    Path(path).write_text("\n".join(text) + "\n")


def main(argv=None, load=None):
    parser = argparse.ArgumentParser(prog="python3 -m agor.pulsetrain",
                                     description="Run a pulse train through the small-signal model of each corner.")
    parser.add_argument("--params", action="append", required=True, metavar="FILE",
                        help="parameter file of one corner; give one for each corner")
    parser.add_argument("--overload-hi", type=float, default=OVERLOAD_UA["hi"], metavar="UA",
                        help="largest amplitude in the high range, in uA")
    parser.add_argument("--overload-lo", type=float, default=OVERLOAD_UA["lo"], metavar="UA",
                        help="largest amplitude in the low range, in uA")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)

    overload = {"hi": args.overload_hi, "lo": args.overload_lo}
    for name, value in overload.items():
        if not (math.isfinite(value) and value > 0):
            parser.error(f"the {RANGE_NAMES[name]} overload amplitude must be positive, got {value:g}")
    command = shlex.join(["python3", "-m", "agor.pulsetrain", *(sys.argv[1:] if argv is None else argv)])
    date = subprocess.run(["date"], capture_output=True, text=True, check=True).stdout.strip()
    if load is None:
        from agor.model import load

    corners, failures, unread = [], [], 0
    for path in args.params:
        try:
            corner = read_corner(path)
            channels = load(path)
        except ValueError as error:
            failures.append(f"{path}: {error}")
            unread += 1
            continue
        cases = []
        for case, range_name in CASES.items():
            try:
                if case not in channels:
                    raise ValueError(f"the parameters have no case {case}")
                outcome = run_case(channels[case], overload[range_name] * 1e-6)
            except ValueError as error:
                outcome = str(error)
                failures.append(f"{case} at {corner}: {error}")
            print(f"pulsetrain: {case} at {corner}: {'done' if isinstance(outcome, Train) else outcome}")
            cases.append((case, outcome))
        try:
            comparator = read_comparator(path)
            if WALK_CASE not in channels:
                raise ValueError(f"the parameters have no case {WALK_CASE}")
            outcome = (comparator, run_walk(channels[WALK_CASE], comparator))
        except ValueError as error:
            outcome = str(error)
            failures.append(f"walk at {corner}: {error}")
        print(f"pulsetrain: walk at {corner}: {'done' if isinstance(outcome, tuple) else outcome}")
        cases.append(("walk", outcome))
        corners.append((corner, path, cases))

    write_document(args.output, command, date, overload, corners, failures, unread)
    print(f"pulsetrain: {len(args.params)} parameter files, {len(failures)} failed, {args.output} written")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
