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
    # tails of 6 mV and 3 mV reach the 2 mV band after ln 3 and ln 1.5 time constants, and the
    # 1 mV band after ln 6 and ln 3
    end = write_overload(tmp_path / "overload_hi.txt", -6e-3, 500e-9)
    write_overload(tmp_path / "overload_lo.txt", 3e-3, 200e-9)
    values, lines, failures = figures("overload", tmp_path)
    assert not failures
    assert [line.split(" = ")[0] for line in lines] == [
        "recovery_2mv_hi_ns", "recovery_1mv_hi_ns", "recovery_2mv_lo_ns", "recovery_1mv_lo_ns"]
    fall = end - cases.PULSE_EDGE / 2
    for name, tail, tau in (("hi", 6e-3, 500e-9), ("lo", 3e-3, 200e-9)):
        for label, band in (("2mv", 2e-3), ("1mv", 1e-3)):
            expected = (fall + tau * math.log(tail / band) - end) * 1e9
            assert values[f"recovery_{label}_{name}_ns"] == pytest.approx(expected, abs=0.05)


def test_overload_without_recovery_fails(tmp_path):
    write_overload(tmp_path / "overload_hi.txt", -3e-3, 1e-3)
    write_overload(tmp_path / "overload_lo.txt", 1.5e-3, 200e-9)
    values, _, failures = figures("overload", tmp_path)
    assert not [name for name in values if name.endswith("_hi_ns")]
    assert "recovery_2mv_lo_ns" in values and "recovery_1mv_lo_ns" in values
    assert len(failures) == 1 and "does not settle" in failures[0]


def test_overload_tail_between_the_bands_fails_the_tail_only(tmp_path):
    # a tail held at 1.5 mV is inside 2 mV and never inside 1 mV
    write_overload(tmp_path / "overload_hi.txt", -1.5e-3, 1.0)
    write_overload(tmp_path / "overload_lo.txt", 3e-3, 200e-9)
    values, _, failures = figures("overload", tmp_path)
    assert "recovery_1mv_hi_ns" not in values
    assert len(failures) == 1 and "does not settle within 0.001 of" in failures[0]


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


# DC level of in

def write_level(path, final, kick, tau, stop=3e-6):
    time = np.linspace(0, stop, 3001)
    cases.write_wrdata(path, "time", time, [("v(in)", final + kick * np.exp(-time / tau)),
                                            ("v(out)", np.full(time.size, OUT_LEVEL))])


def test_in_dc_bench(tmp_path):
    write_level(tmp_path / "in_dc_hi.txt", 0.91, 0.05, 0.1e-6)
    write_level(tmp_path / "in_dc_lo.txt", 0.92, -0.05, 0.1e-6)
    values, _, failures = figures("in_dc", tmp_path)
    assert not failures
    assert values["in_dc_hi_v"] == pytest.approx(0.91, abs=1e-9)
    assert values["in_dc_lo_v"] == pytest.approx(0.92, abs=1e-9)


def test_in_dc_still_moving_fails(tmp_path):
    write_level(tmp_path / "in_dc_hi.txt", 0.91, 0.05, 0.1e-6)
    write_level(tmp_path / "in_dc_lo.txt", 0.92, -0.05, 1e-6)
    values, _, failures = figures("in_dc", tmp_path)
    assert "in_dc_hi_v" in values and "in_dc_lo_v" not in values
    assert len(failures) == 1 and "moves by" in failures[0]


# pin thresholds

def write_pin(path, pin, decoded, up, down, inverting, supply=1.8):
    # the pin rises to the supply and falls back; the decoded line switches at up on the way
    # up and at down on the way back, as an inverter or a buffer
    time = np.linspace(0, 10e-6, 20001)
    level = np.interp(time, [0, 1e-6, 5e-6, 6e-6, 10e-6], [0, 0, supply, supply, 0])
    threshold = np.where(time < 5.5e-6, up, down)
    out = supply / 2 * (1 + np.tanh((level - threshold) / 0.02))
    if inverting:
        out = supply - out
    cases.write_wrdata(path, "time", time, [(f"v({pin})", level), (decoded, out),
                                            ("v(vdd)", np.full(time.size, supply))])


def test_thresholds_bench(tmp_path):
    write_pin(tmp_path / "threshold_range.txt", "range", "v(xdut.xcore.rngb)", 0.91, 0.88, True)
    write_pin(tmp_path / "threshold_near.txt", "near", "v(xdut.xcore.nr)", 0.85, 0.83, False)
    values, _, failures = figures("thresholds", tmp_path)
    assert not failures
    assert values["vth_range_rise_v"] == pytest.approx(0.91, abs=1e-4)
    assert values["vth_range_fall_v"] == pytest.approx(0.88, abs=1e-4)
    assert values["vth_near_rise_v"] == pytest.approx(0.85, abs=1e-4)
    assert values["vth_near_fall_v"] == pytest.approx(0.83, abs=1e-4)


def test_thresholds_with_a_line_against_its_pin_fail(tmp_path):
    write_pin(tmp_path / "threshold_range.txt", "range", "v(xdut.xcore.rngb)", 0.91, 0.88, False)
    write_pin(tmp_path / "threshold_near.txt", "near", "v(xdut.xcore.nr)", 2.5, 2.5, False)
    values, _, failures = figures("thresholds", tmp_path)
    assert not values
    assert len(failures) == 2
    assert "against the pin" in failures[0] and "changes 0 times" in failures[1]


# low-range gain

def test_gain_lo_bench(tmp_path):
    freq = cases.decade_grid(1e5, 1e10, 40)
    cases.write_wrdata(tmp_path / "gain_lo.txt", "frequency", freq, [("v(out)", 500.0 / (1 + 1j * freq / 500e6))])
    values, _, failures = figures("gain_lo", tmp_path)
    assert not failures
    exact = 20 * math.log10(500.0 / math.sqrt(1 + (1e6 / 500e6) ** 2))
    assert values["gain_lo_dbohm"] == pytest.approx(exact, abs=1e-4)


# group delay and rise time

def write_delay(folder, name, pole, tau):
    freq = cases.decade_grid(1e5, 1e10, 200)
    cases.write_wrdata(folder / f"delay_ac_{name}.txt", "frequency", freq, [("v(out)", 2e3 / (1 + 1j * freq / pole))])
    start, edge = 1e-6, 5e-12
    time = cases.edge_grid(1.1e-6, 1e-9, 2e-12, 10e-9, [start, start + 30e-9])
    shape, response = cases.rc_pulse(time, start, 30e-9, edge, tau)
    cases.write_wrdata(folder / f"delay_tran_{name}.txt", "time", time,
                       [("v(out)", OUT_LEVEL + 2e3 * 2e-6 * response), ("i(vpd)", 2e-6 * shape)])
    return start, edge


def exact_rise(start, edge, tau):
    def level(fraction):
        def gap(t):
            return cases.rc_pulse(np.array([t]), start, 30e-9, edge, tau)[1][0] - fraction
        return brentq(gap, start, start + 20 * tau, xtol=1e-16)
    return level(0.9) - level(0.1)


def test_delay_bench(tmp_path):
    poles = {"hi": 450e6, "lo": 600e6}
    taus = {"hi": 0.4e-9, "lo": 0.3e-9}
    edges = {name: write_delay(tmp_path, name, poles[name], taus[name]) for name in poles}
    values, _, failures = figures("delay", tmp_path)
    assert not failures
    for name, pole in poles.items():
        for at, label in ((10e6, "10m"), (100e6, "100m")):
            exact = 1 / (2 * math.pi * pole) / (1 + (at / pole) ** 2)
            assert values[f"delay_{name}_{label}_ns"] == pytest.approx(exact * 1e9, rel=2e-3)
        start, edge = edges[name]
        assert values[f"rise_{name}_ns"] == pytest.approx(exact_rise(start, edge, taus[name]) * 1e9, rel=2e-3)
        assert values[f"rise_{name}_ns"] == pytest.approx(taus[name] * math.log(9) * 1e9, rel=0.02)


@pytest.mark.parametrize("freq, z, at, match", [
    ([1e6, 1e7, 1e8], [1, 1, 1], 1e9, "outside the sweep"),
    ([1e6, 1e7, 1e8], [1, 0, 1], 1e7, "zero"),
    ([1e6, 1e7, 1e8], [1, np.nan, 1], 1e7, "not finite"),
    ([1e6, 1e6, 1e8], [1, 1, 1], 1e7, "strictly increasing"),
    ([1e6, 1e8], [1, 1], 1e7, "three points"),
])
def test_group_delay_rejects_garbled_input(freq, z, at, match):
    with pytest.raises(ValueError, match=match):
        datasheet_post.group_delay(np.array(freq, dtype=float), np.array(z, dtype=complex), at)


# output impedance

def test_zout_bench(tmp_path):
    freq = cases.decade_grid(1e5, 1e10, 40)
    for name, resistance in (("hi", 1000.0), ("lo", 800.0)):
        z = resistance / (1 + 2j * math.pi * freq * resistance * 100e-15)
        cases.write_wrdata(tmp_path / f"zout_{name}.txt", "frequency", freq, [("v(out)", z)])
    values, _, failures = figures("zout", tmp_path)
    assert not failures
    for name, resistance in (("hi", 1000.0), ("lo", 800.0)):
        for at, label in ((1e6, "1m"), (100e6, "100m")):
            exact = resistance / math.hypot(1, 2 * math.pi * at * resistance * 100e-15)
            assert values[f"zout_{name}_{label}_ohm"] == pytest.approx(exact, rel=1e-6)


# glitch at a range change

def write_glitch(path, bumps, edges=(2e-6, 8e-6), stop=14e-6):
    time = cases.edge_grid(stop, 5e-9, 0.1e-9, 50e-9, list(edges))
    pin = np.zeros(time.size)
    for index, edge in enumerate(edges):
        pin = np.where(time >= edge, 1.8 if index % 2 == 0 else 0.0, pin)
    out = np.full(time.size, OUT_LEVEL)
    for edge, (height, width) in zip(edges, bumps):
        out = out + height * np.exp(-((time - edge - 3 * width) / width) ** 2)
    cases.write_wrdata(path, "time", time, [("v(out)", out), ("v(range)", pin)])


def test_glitch_bench(tmp_path):
    write_glitch(tmp_path / "glitch.txt", [(5e-3, 2e-9), (-3e-3, 4e-9)])
    values, lines, failures = figures("glitch", tmp_path)
    assert not failures
    assert [line.split(" = ")[0] for line in lines] == ["glitch_to_lo_mv", "glitch_to_hi_mv"]
    assert values["glitch_to_lo_mv"] == pytest.approx(5.0, rel=1e-3)
    assert values["glitch_to_hi_mv"] == pytest.approx(-3.0, rel=1e-3)


def test_glitch_without_a_return_fails(tmp_path):
    write_glitch(tmp_path / "glitch.txt", [(5e-3, 2e-9)], edges=(2e-6,))
    values, _, failures = figures("glitch", tmp_path)
    assert not values
    assert len(failures) == 1 and "one to each range" in failures[0]


def test_glitch_edge_too_late_fails(tmp_path):
    write_glitch(tmp_path / "glitch.txt", [(5e-3, 2e-9), (-3e-3, 4e-9)], edges=(2e-6, 13.5e-6))
    values, _, failures = figures("glitch", tmp_path)
    assert not values
    assert len(failures) == 1 and "after it" in failures[0]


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
