import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

import make_cases as cases
from agor import datasheet_post

ROOT = Path(__file__).resolve().parents[1]

SWING_AMPLITUDES = [1e-6, 2e-6, 5e-6, 10e-6, 20e-6, 40e-6] + [60e-6 * 1.09 ** k for k in range(39)]
SWING_START = 200e-9
SWING_SPACING = 250e-9
OUT_LEVEL = 1.435


def figures(bench, folder):
    lines, failures = datasheet_post.run(bench, folder)
    values = {}
    for line in lines:
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values, lines, failures


def cli(*args, folder=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "agor.datasheet_post", *args], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


# low cut-off

def high_pass(freq, gain, corner):
    s = 1j * freq / corner
    return gain * s / (1 + s) / (1 + 1j * freq / 400e6)


def exact_cutoff(gain, corner):
    ref = abs(high_pass(10e6, gain, corner))
    return brentq(lambda f: abs(high_pass(f, gain, corner)) - ref / math.sqrt(2), 100, 10e6)


def write_lowcut(folder, corners):
    freq = cases.decade_grid(100, 10e6, 40)
    for name, corner in corners.items():
        cases.write_wrdata(folder / f"lowcut_{name}.txt", "frequency", freq,
                           [("v(out)", high_pass(freq, 2000.0, corner))])


def test_lowcut_bench(tmp_path):
    write_lowcut(tmp_path, {"hi": 50e3, "lo": 12e3})
    values, _, failures = figures("lowcut", tmp_path)
    assert not failures
    assert values["cutoff_hi_khz"] == pytest.approx(exact_cutoff(2000.0, 50e3) / 1e3, rel=2e-3)
    assert values["cutoff_lo_khz"] == pytest.approx(exact_cutoff(2000.0, 12e3) / 1e3, rel=2e-3)


def test_lowcut_without_cutoff_fails(tmp_path):
    write_lowcut(tmp_path, {"hi": 50e3, "lo": 10.0})
    values, _, failures = figures("lowcut", tmp_path)
    assert "cutoff_hi_khz" in values and "cutoff_lo_khz" not in values
    assert len(failures) == 1 and "stays within 3 dB" in failures[0]


# swing

def write_staircase(path, amplitudes, zt, clip, sign=1.0):
    # the output follows the pulse until it reaches the clip level
    edges = [SWING_START + index * SWING_SPACING for index in range(len(amplitudes))]
    stop = edges[-1] + SWING_SPACING
    time = cases.edge_grid(stop, 1e-9, 0.1e-9, 4e-9, edges + [edge + cases.PULSE_WIDTH for edge in edges])
    current = np.zeros(time.size)
    out = np.full(time.size, OUT_LEVEL)
    for start, amplitude in zip(edges, amplitudes):
        shape, response = cases.rc_pulse(time, start, cases.PULSE_WIDTH, cases.PULSE_EDGE, cases.PULSE_TAU)
        current += sign * amplitude * shape
        out += sign * min(amplitude * zt, clip) * response
    cases.write_wrdata(path, "time", time, [("v(out)", out), ("i(vpd)", current)])


def test_swing_bench(tmp_path):
    write_staircase(tmp_path / "swing_hi.txt", SWING_AMPLITUDES, 2000.0, 0.37)
    write_staircase(tmp_path / "swing_lo.txt", SWING_AMPLITUDES, 500.0, 0.30, sign=-1.0)
    values, _, failures = figures("swing", tmp_path)
    assert not failures
    drop = 10 ** (-1 / 20)
    assert values["out_dc_hi_v"] == pytest.approx(OUT_LEVEL, abs=1e-6)
    assert values["out_dc_lo_v"] == pytest.approx(OUT_LEVEL, abs=1e-6)
    assert values["in_1db_hi_ua"] == pytest.approx(0.37 / (2000.0 * drop) * 1e6, rel=1e-4)
    assert values["in_1db_lo_ua"] == pytest.approx(0.30 / (500.0 * drop) * 1e6, rel=1e-4)
    assert values["swing_hi_mv"] == pytest.approx(370.0, rel=1e-4)
    assert values["swing_lo_mv"] == pytest.approx(300.0, rel=1e-4)


def test_swing_with_coarse_steps_fails(tmp_path):
    doubling = [1e-6 * 2 ** k for k in range(10)]
    write_staircase(tmp_path / "swing_hi.txt", doubling, 2000.0, 0.37)
    write_staircase(tmp_path / "swing_lo.txt", SWING_AMPLITUDES, 500.0, 0.30)
    values, _, failures = figures("swing", tmp_path)
    assert "in_1db_hi_ua" not in values and "in_1db_lo_ua" in values
    assert len(failures) == 1 and "more than 10 % apart" in failures[0]


def test_compression_counts_a_reversed_step():
    # the third pulse turns the output the other way, so the ratio is interpolated through zero
    amplitudes = [1.0, 1.05, 1.1]
    steps = [1.0, 1.05 * 0.95, -0.2]
    at, small = datasheet_post.deviation_point(amplitudes, steps)
    ratio = [0.95, -0.2 / 1.1]
    target = 10 ** (-1 / 20)
    fraction = (target - ratio[0]) / (ratio[1] - ratio[0])
    assert at == pytest.approx(math.exp(math.log(1.05) + fraction * math.log(1.1 / 1.05)), rel=1e-12)
    assert small == 1.0


def test_expansion_counts_too():
    # the pulse gain rising by 1 dB marks the end of the linear range as a fall would
    amplitudes = [1.0, 1.05, 1.1]
    steps = [1.0, 1.05 * 1.1, 1.1 * 1.2]
    at, _ = datasheet_post.deviation_point(amplitudes, steps)
    y0, y1 = math.log(1.1), math.log(1.2)
    fraction = (math.log(10 ** (1 / 20)) - y0) / (y1 - y0)
    assert at == pytest.approx(math.exp(math.log(1.05) + fraction * math.log(1.1 / 1.05)), rel=1e-12)


def test_compression_without_drop_fails():
    with pytest.raises(ValueError, match="stays within 1 dB"):
        datasheet_post.deviation_point([1.0, 1.05, 1.1], [1.0, 1.06, 1.12])


# overload

def write_overload(path, tail, tau, start=500e-9, stop=8e-6):
    fall = start + cases.PULSE_WIDTH
    time = cases.edge_grid(stop, 1e-9, 0.1e-9, 4e-9, [start, fall])
    shape, response = cases.rc_pulse(time, start, cases.PULSE_WIDTH, cases.PULSE_EDGE, cases.PULSE_TAU)
    out = OUT_LEVEL + 0.36 * response + np.where(time > fall, tail * np.exp(-(time - fall) / tau), 0.0)
    cases.write_wrdata(path, "time", time, [("v(out)", out), ("i(vpd)", 100e-6 * shape)])
    return fall + cases.PULSE_EDGE / 2


def test_overload_bench(tmp_path):
    # tails of 6 mV and 3 mV reach the 2 mV band after ln 3 and ln 1.5 time constants
    end = write_overload(tmp_path / "overload_hi.txt", -6e-3, 500e-9)
    write_overload(tmp_path / "overload_lo.txt", 3e-3, 200e-9)
    values, _, failures = figures("overload", tmp_path)
    assert not failures
    fall = end - cases.PULSE_EDGE / 2
    assert values["recovery_hi_ns"] == pytest.approx((fall + 500e-9 * math.log(3) - end) * 1e9, abs=0.05)
    assert values["recovery_lo_ns"] == pytest.approx((fall + 200e-9 * math.log(1.5) - end) * 1e9, abs=0.05)


def test_overload_without_recovery_fails(tmp_path):
    write_overload(tmp_path / "overload_hi.txt", -3e-3, 1e-3)
    write_overload(tmp_path / "overload_lo.txt", 1.5e-3, 200e-9)
    values, _, failures = figures("overload", tmp_path)
    assert "recovery_hi_ns" not in values and "recovery_lo_ns" in values
    assert len(failures) == 1 and "does not settle" in failures[0]


# noise

def test_noise_lo_bench(tmp_path):
    freq = cases.decade_grid(1e6, 1e9, 40)
    densities = {"hi": (10e-12, 200e6), "lo": (30e-12, 80e6)}
    for name, (white, corner) in densities.items():
        cases.write_wrdata(tmp_path / f"noise_{name}.txt", "frequency", freq,
                           [("inoise_spectrum", cases.rc_density(freq, white, corner))])
    values, _, failures = figures("noise_lo", tmp_path)
    assert not failures
    white, corner = densities["lo"]
    exact = white * math.sqrt(corner * (math.atan(150e6 / corner) - math.atan(1e6 / corner)))
    assert values["noise_lo_na"] == pytest.approx(exact * 1e9, rel=1e-3)
    assert "noise_hi_na" not in values
    for name, (white, corner) in densities.items():
        for at, label in ((10e6, "10m"), (100e6, "100m")):
            expected = white / math.sqrt(1 + (at / corner) ** 2) * 1e12
            assert values[f"density_{name}_{label}_pa"] == pytest.approx(expected, rel=1e-5)


# ambient

def write_ambient(folder, shifts):
    ambient = np.arange(0, 100.01e-6, 2.5e-6)
    for name, (knee, slope) in shifts.items():
        out = OUT_LEVEL + slope * np.maximum(ambient - knee, 0.0)
        cases.write_wrdata(folder / f"ambient_{name}.txt", "i-sweep", ambient, [("v(out)", out)])


def test_ambient_bench(tmp_path):
    write_ambient(tmp_path, {"hi": (60e-6, -1000.0), "lo": (51e-6, 500.0)})
    values, lines, failures = figures("ambient_max", tmp_path)
    assert not failures
    assert values["ambient_max_hi_ua"] == pytest.approx(80.0, abs=1e-6)
    assert values["ambient_max_lo_ua"] == pytest.approx(91.0, abs=1e-6)
    assert not [line for line in lines if "lower bound" in line]


def test_ambient_held_to_the_end_is_a_lower_bound(tmp_path):
    write_ambient(tmp_path, {"hi": (60e-6, -1000.0), "lo": (0.0, 1.0)})
    values, lines, failures = figures("ambient_max", tmp_path)
    assert not failures
    assert values["ambient_max_lo_ua"] == pytest.approx(100.0)
    assert "ambient_max_lo_ua: lower bound, out stays within 20 mV to the end of the sweep" in lines


# command line

def test_cli_prints_figures(tmp_path):
    write_lowcut(tmp_path, {"hi": 50e3, "lo": 12e3})
    run = cli("lowcut", folder=tmp_path)
    assert run.returncode == 0, run.stderr
    assert [line.split(" = ")[0] for line in run.stdout.splitlines()] == ["cutoff_hi_khz", "cutoff_lo_khz"]


def test_cli_fails_on_missing_files(tmp_path):
    run = cli("swing", "--dir", str(tmp_path))
    assert run.returncode == 1
    assert run.stdout == ""
    assert "swing_hi.txt: file not found" in run.stderr and "swing_lo.txt: file not found" in run.stderr


def test_cli_fails_on_garbled_file(tmp_path):
    write_lowcut(tmp_path, {"hi": 50e3, "lo": 12e3})
    text = (tmp_path / "lowcut_lo.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "lowcut_lo.txt").write_text("\n".join(text) + "\n")
    run = cli("lowcut", folder=tmp_path)
    assert run.returncode == 1
    assert run.stdout.startswith("cutoff_hi_khz = ")
    assert "lowcut_lo.txt line 6" in run.stderr


def test_cli_without_folder_fails():
    run = cli("lowcut")
    assert run.returncode == 2
    assert "no folder" in run.stderr
