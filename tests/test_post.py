import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

import make_cases as cases
from agor import measure, post
from agor.post import PostError, read_noise_parts, read_wrdata
from test_measure import second_order_bandwidth, two_pole_crossover

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BAD = CASES / "bad"

EXAMPLE = """\
 frequency       v(out)          v(out)
 1.00000000e+06  9.99960523e+02 -6.28293727e+00
 3.16227766e+06  9.99605372e+02 -1.98613356e+01
"""


def figures(lines):
    values, notes = {}, {}
    for line in lines:
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
        elif ": " in line:
            name, value = line.split(": ")
            notes[name] = value
        else:
            pytest.fail(f"unparsed line {line!r}")
    return values, notes


def bench(name, folder):
    return figures(post.run(name, folder))


def copy_case(name, tmp_path):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


def cli(*args, folder=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "agor.post", *args], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


# reader

def test_reader_on_complex_example(tmp_path):
    path = tmp_path / "ac_hi.txt"
    path.write_text(EXAMPLE)
    data = read_wrdata(path)
    assert data.scale_name == "frequency"
    np.testing.assert_array_equal(data.scale, [1e6, 3.16227766e6])
    np.testing.assert_array_equal(data.complex("v(out)"), [999.960523 - 6.28293727j, 999.605372 - 19.8613356j])
    with pytest.raises(PostError, match="complex"):
        data.real("v(out)")


def test_reader_on_several_vectors(tmp_path):
    path = tmp_path / "mixed.txt"
    path.write_text(cases.wrdata_text("time", [0.0, 1e-9, 2e-9], [
        ("v(out)", np.array([1.0, 1.1, 1.2])),
        ("i(vpd)", np.array([2e-5, 2.5e-5, 2e-5])),
        ("v(a)", np.array([1 + 2j, 3 + 4j, 5 + 6j])),
        ("v(range)", np.array([0.0, 0.9, 1.8])),
    ]))
    data = read_wrdata(path)
    assert set(data.vectors) == {"v(out)", "i(vpd)", "v(a)", "v(range)"}
    np.testing.assert_array_equal(data.real("v(range)"), [0.0, 0.9, 1.8])
    np.testing.assert_array_equal(data.complex("v(a)"), [1 + 2j, 3 + 4j, 5 + 6j])
    np.testing.assert_array_equal(data.real("vpd#branch"), [2e-5, 2.5e-5, 2e-5])
    with pytest.raises(PostError, match="real"):
        data.complex("v(out)")


def test_reader_on_ngspice_output(tmp_path):
    deck = tmp_path / "rc.cir"
    deck.write_text("""rc network for the reader
vpd in1 in 0
i1 0 in1 dc 0 ac 1 pulse(0 5u 20n 0.1n 0.1n 20n 100n)
r1 in 0 2k
c1 in 0 0.5p
vrange range 0 pwl(0 0 50n 0 50.2n 1.8)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 1e5 1e11
wrdata ac.txt v(in)
tran 0.01n 60n
wrdata pulse.txt v(in) i(vpd) v(range)
noise v(in) i1 dec 20 1e5 1e9
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr

    ac = read_wrdata(tmp_path / "ac.txt")
    z = ac.complex("v(in)")
    ref, ref_db = measure.midband(ac.scale, z)
    assert ref_db == pytest.approx(20 * math.log10(2e3), abs=1e-3)
    assert measure.bandwidth_3db(ac.scale, z, ref) == pytest.approx(1 / (2 * math.pi * 2e3 * 0.5e-12), rel=1e-3)
    assert measure.peaking_db(ac.scale, z, ref) == pytest.approx(0.0, abs=1e-6)

    tran = read_wrdata(tmp_path / "pulse.txt")
    pulses = measure.pulse_heights(tran.scale, tran.real("v(in)"), tran.real("i(vpd)"))
    assert len(pulses) == 1
    assert pulses[0].start == pytest.approx(20.05e-9, abs=5e-12)
    assert abs(pulses[0].current_step) == pytest.approx(5e-6, rel=1e-4)
    assert pulses[0].zt_ohm == pytest.approx(2e3, rel=1e-3)
    assert measure.range_of(tran.scale, tran.real("v(range)"), pulses[0].first, pulses[0].last) == "hi"

    noise = read_wrdata(tmp_path / "noise.txt")
    thermal = math.sqrt(4 * 1.380649e-23 * 300.15 / 2e3)
    assert measure.noise_integral(noise.scale, noise.real("inoise_spectrum"), 1e6, 150e6) == pytest.approx(
        thermal * math.sqrt(149e6), rel=2e-3)


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "empty"),
    ("header_only.txt", "no data rows"),
    ("no_header.txt", "no header"),
    ("garbled.txt", "line 3: 'abc' is not a number"),
    ("short_row.txt", "line 3: 2 columns"),
    ("long_row.txt", "line 3: 4 columns"),
    ("nan.txt", "line 3: nan"),
    ("decreasing.txt", "line 3: frequency is not strictly increasing"),
])
def test_reader_rejects_bad_files(name, message):
    with pytest.raises(PostError, match=message):
        read_wrdata(BAD / name)


def test_reader_rejects_missing_file(tmp_path):
    with pytest.raises(PostError, match="not found"):
        read_wrdata(tmp_path / "ac_hi.txt")


def test_reader_rejects_missing_vector():
    data = read_wrdata(BAD / "other_vector.txt")
    with pytest.raises(PostError, match=r"no vector v\(out\)"):
        data.complex("v(out)")


@pytest.mark.parametrize("header, message", [
    (" frequency v(out) v(out) v(out)", "3 adjacent columns"),
    (" frequency v(out) v(in) v(out)", "appears twice"),
    (" frequency v(out) frequency v(in)", "wr_singlescale"),
])
def test_reader_rejects_ambiguous_headers(tmp_path, header, message):
    path = tmp_path / "bad.txt"
    path.write_text(header + "\n 1e6 1 2 3\n 2e6 1 2 3\n")
    with pytest.raises(PostError, match=message):
        read_wrdata(path)


def test_noise_parts_reader(tmp_path):
    assert read_noise_parts(CASES / "noise" / "noise_parts.txt")["m.xchan.xin.m11"] == 5.6e-9
    for text, message in [("", "no device"), ("m1 1e-9 extra\n", "device value"), ("m1 abc\n", "not a number"),
                          ("m1 nan\n", "not a number"), ("m1 -1e-9\n", "not a number"),
                          ("m1 1e-9\nm1 2e-9\n", "twice"), ("vdd = 1.8\n", "not a device"),
                          ("onoise_total_m1 = 1e-5\nm2 1e-9\n", "mixes")]:
        path = tmp_path / "noise_parts.txt"
        path.write_text(text)
        with pytest.raises(PostError, match=message):
            read_noise_parts(path)


def test_noise_parts_from_printed_totals(tmp_path):
    path = tmp_path / "noise_parts.txt"
    path.write_text("""inoise_total = 2.359101e-04
inoise_total_m.x1.m2 = 1.929657e-04
onoise_total = 7.077303e-04
onoise_total_m.x1.m2 = 5.788970e-04
onoise_total_m.x1.m2_1overf = 6.000637e-05
onoise_total_m.x1.m2_id = 5.757786e-04
onoise_total_m.x1.xm3.msky130_fd_pr__nfet_01v8 = 2.0e-04
onoise_total_m.x1.xm3.msky130_fd_pr__nfet_01v8_id = 1.9e-04
onoise_total_r.x1.r1 = 4.071369e-04
onoise_total_r.x1.r1_thermal = 4.071369e-04
""")
    parts = read_noise_parts(path)
    assert parts == pytest.approx({"m.x1.m2": 5.788970e-04 ** 2, "r.x1.r1": 4.071369e-04 ** 2,
                                   "m.x1.xm3.msky130_fd_pr__nfet_01v8": 2.0e-04 ** 2})


def test_noise_parts_as_ngspice_45_prints_them(tmp_path):
    # ngspice 45 joins a MOSFET's path with "." and its sources with "."
    path = tmp_path / "noise_parts.txt"
    path.write_text("""inoise_total.m.xdut.xm12.msky130_fd_pr__nfet_01v8 = 4.8e-08
onoise_total = 3.4e-04
onoise_total.m.xdut.xm12.msky130_fd_pr__nfet_01v8 = 2.2e-04
onoise_total.m.xdut.xm12.msky130_fd_pr__nfet_01v8.1overf = 1.4e-04
onoise_total.m.xdut.xm12.msky130_fd_pr__nfet_01v8.id = 1.7e-04
onoise_total.m.xdut.xm5a.msky130_fd_pr__nfet_01v8 = 9.7e-05
onoise_total.m.xdut.xm5a.msky130_fd_pr__nfet_01v8.rd = 3.6e-07
onoise_total_rrng = 2.8e-08
onoise_total_rrng_thermal = 2.8e-08
""")
    parts = read_noise_parts(path)
    assert parts == pytest.approx({"m.xdut.xm12.msky130_fd_pr__nfet_01v8": 2.2e-04 ** 2,
                                   "m.xdut.xm5a.msky130_fd_pr__nfet_01v8": 9.7e-05 ** 2,
                                   "rrng": 2.8e-08 ** 2})


# benches on own cases

def test_ac_bench():
    values, notes = bench("ac", CASES / "ac")
    assert not notes
    assert list(values) == [f"{figure}_{name}_{unit}" for name in ("hi", "lo", "near")
                            for figure, unit in (("zt", "dbohm"), ("bw", "mhz"), ("peak", "db"))]
    for name, (gain, f0, q) in cases.AC.items():
        ref = abs(cases.second_order(np.array([1e6]), gain, f0, q)[0])
        assert values[f"zt_{name}_dbohm"] == pytest.approx(20 * math.log10(ref), abs=2e-4)
        assert values[f"bw_{name}_mhz"] == pytest.approx(second_order_bandwidth(gain, f0, q, ref) / 1e6, rel=2e-3)
        if q > 1 / math.sqrt(2):
            peak = gain * q / math.sqrt(1 - 1 / (4 * q * q))
            assert values[f"peak_{name}_db"] == pytest.approx(20 * math.log10(peak / ref), abs=0.02)
    assert values["zt_near_dbohm"] == pytest.approx(42.0, abs=1e-3)
    assert values["peak_near_db"] > values["peak_hi_db"] + 0.5
    assert values["peak_lo_db"] == 0.0


def test_ac_bench_without_near_range_fails(tmp_path):
    folder = copy_case("ac", tmp_path)
    (folder / "ac_near.txt").unlink()
    with pytest.raises(PostError, match="ac_near.txt: file not found"):
        post.run("ac", folder)


@pytest.mark.parametrize("name, prefix, scale", [("loop", "fc", 1e6), ("servo", "fu", 1e3)])
def test_loop_benches(name, prefix, scale):
    values, _ = bench(name, CASES / name)
    unit = "mhz" if name == "loop" else "khz"
    table = cases.LOOP if name == "loop" else cases.SERVO
    assert list(values) == [f"pm_{rng}_deg" for rng in table] + [f"{prefix}_{rng}_{unit}" for rng in table]
    for rng, (gain, p1, p2) in table.items():
        crossover = two_pole_crossover(gain, p1, p2)
        margin = 180 - math.degrees(math.atan(crossover / p1) + math.atan(crossover / p2))
        assert values[f"pm_{rng}_deg"] == pytest.approx(margin, abs=0.2)
        assert values[f"{prefix}_{rng}_{unit}"] == pytest.approx(crossover / scale, rel=3e-3)
    assert "pm_near_deg" in values and f"{prefix}_near_{unit}" in values


@pytest.mark.parametrize("name", ["loop", "servo"])
def test_loop_benches_without_near_range_fail(tmp_path, name):
    folder = copy_case(name, tmp_path)
    (folder / f"{name}_near.txt").unlink()
    with pytest.raises(PostError, match=f"{name}_near.txt: file not found"):
        post.run(name, folder)


@pytest.mark.parametrize("name", ["loop", "servo"])
def test_loop_benches_read_the_near_range_from_its_own_file(tmp_path, name):
    # the near file holding the high range's loop must give the high range's figures
    folder = copy_case(name, tmp_path)
    (folder / f"{name}_near.txt").write_text((CASES / name / f"{name}_hi.txt").read_text())
    values, _ = bench(name, folder)
    assert values["pm_near_deg"] == values["pm_hi_deg"]
    (folder / f"{name}_near.txt").write_text((BAD / "garbled.txt").read_text())
    with pytest.raises(PostError, match=f"{name}_near.txt line 3"):
        post.run(name, folder)


def test_noise_bench():
    values, notes = bench("noise", CASES / "noise")
    white, corner = cases.NOISE
    exact = white * math.sqrt(corner * (math.atan(150e6 / corner) - math.atan(1e6 / corner)))
    assert values["in_hi_narms"] == pytest.approx(exact * 1e9, rel=1e-3)
    assert [values[f"noise_top{rank}"] for rank in (1, 2, 3)] == [5.6e-9, 4.4e-9, 2.1e-9]
    white, corner = cases.NOISE_OUT
    band = white * math.sqrt(corner * (math.atan(150e6 / corner) - math.atan(1e6 / corner)))
    full = white * math.sqrt(corner * (math.atan(10e9 / corner) - math.atan(1e3 / corner)))
    assert values["out_band_mvrms"] == pytest.approx(band * 1e3, rel=1e-3)
    assert values["out_full_mvrms"] == pytest.approx(full * 1e3, rel=1e-3)
    assert values["out_full_mvrms"] > 1.3 * values["out_band_mvrms"]
    assert [notes[f"noise_top{rank}_name"] for rank in (1, 2, 3)] == [
        "m.xchan.xin.m11", "m.xchan.xin.m1", "m.xchan.xin.m2"]


def test_noise_bench_without_parts_fails(tmp_path):
    folder = copy_case("noise", tmp_path)
    (folder / "noise_parts.txt").unlink()
    with pytest.raises(PostError, match="noise_parts.txt: file not found"):
        post.run("noise", folder)


def test_noise_bench_with_two_parts_fails(tmp_path):
    folder = copy_case("noise", tmp_path)
    (folder / "noise_parts.txt").write_text("m1 1e-9\nm2 2e-9\n")
    with pytest.raises(PostError, match="2 devices"):
        post.run("noise", folder)


def test_noise_bench_short_sweep_fails(tmp_path):
    folder = copy_case("noise", tmp_path)
    freq = cases.decade_grid(1e6, 1e8, 10) * 1.389
    cases.write_wrdata(folder / "noise.txt", "frequency", freq, [("inoise_spectrum", np.full(freq.size, 1e-12))])
    with pytest.raises(ValueError, match="outside the data"):
        post.run("noise", folder)


def test_noise_bench_full_band_of_flicker_and_white(tmp_path):
    # 1/f below 1 MHz, white above: the full band adds the flicker decades and the white tail
    folder = copy_case("noise", tmp_path)
    freq = cases.decade_grid(1e3, 1e10, 40)
    output = 30e-9 * np.sqrt(np.maximum(1e6 / freq, 1.0))
    cases.write_wrdata(folder / "noise.txt", "frequency", freq,
                       [("inoise_spectrum", np.full(freq.size, 1e-12)), ("onoise_spectrum", output)])
    values, _ = bench("noise", folder)
    flicker = (30e-9) ** 2 * 1e6 * math.log(1e6 / 1e3)
    # the bench prints six digits
    assert values["in_hi_narms"] == pytest.approx(1e-12 * math.sqrt(149e6) * 1e9, rel=1e-5)
    assert values["out_band_mvrms"] == pytest.approx(30e-9 * math.sqrt(149e6) * 1e3, rel=1e-5)
    assert values["out_full_mvrms"] == pytest.approx(math.sqrt(flicker + (30e-9) ** 2 * (10e9 - 1e6)) * 1e3, rel=1e-5)


def test_noise_bench_without_output_spectrum_fails(tmp_path):
    folder = copy_case("noise", tmp_path)
    freq = cases.decade_grid(1e3, 1e10, 20)
    cases.write_wrdata(folder / "noise.txt", "frequency", freq, [("inoise_spectrum", np.full(freq.size, 1e-12))])
    with pytest.raises(PostError, match="no vector onoise_spectrum"):
        post.run("noise", folder)


@pytest.mark.parametrize("start, stop", [(1e4, 10e9), (1e3, 5e9)])
def test_noise_bench_sweep_short_of_the_full_band_fails(tmp_path, start, stop):
    folder = copy_case("noise", tmp_path)
    freq = cases.decade_grid(start, stop, 20)
    flat = np.full(freq.size, 1e-12)
    cases.write_wrdata(folder / "noise.txt", "frequency", freq,
                       [("inoise_spectrum", flat), ("onoise_spectrum", flat)])
    with pytest.raises(ValueError, match="outside the data"):
        post.run("noise", folder)


def overload_recovery(start, zt_dbohm, band, step=100e-6):
    fall = start + cases.PULSE_WIDTH

    def excursion(t):
        _, response = cases.rc_pulse(np.array([t]), start, cases.PULSE_WIDTH, cases.PULSE_EDGE, cases.PULSE_TAU)
        return 10 ** (zt_dbohm / 20) * step * response[0] - band

    return brentq(excursion, fall + 1e-9, fall + 30e-9) - (fall + cases.PULSE_EDGE / 2)


def ordinary_band(pulses, kind, step):
    steps = [10 ** (zt / 20) * current for _, current, which, zt in pulses if which == kind and current == step]
    return 0.1 * np.mean(steps)


def high_range_band(pulses):
    return ordinary_band(pulses, "hi", 5e-6)


def test_pulse_bench():
    values, notes = bench("pulse", CASES / "pulse")
    assert not notes
    assert list(values) == ["zt_hi_tr_dbohm", "zt_lo_tr_dbohm", "gain_err_db", "zt_near_tr_dbohm", "near_err_db",
                            "overload_overshoot_pct", "overload_recovery_ns"]
    assert values["zt_hi_tr_dbohm"] == pytest.approx(66.7, abs=1e-3)
    assert values["zt_lo_tr_dbohm"] == pytest.approx(53.2, abs=1e-3)
    assert values["gain_err_db"] == pytest.approx(0.8, abs=1e-3)
    assert values["zt_near_tr_dbohm"] == pytest.approx(41.6, abs=1e-3)
    assert values["near_err_db"] == pytest.approx(0.4, abs=1e-3)
    assert values["overload_overshoot_pct"] < 1e-3
    exact = overload_recovery(140e-9, 66.0, high_range_band(cases.PULSES))
    assert values["overload_recovery_ns"] == pytest.approx(exact * 1e9, abs=0.01)


@pytest.mark.parametrize("slow", [2, 5])
def test_pulse_bench_takes_the_slower_overload(tmp_path, slow):
    pulses = list(cases.PULSES)
    pulses[5] = (350e-9, 100e-6, "hi", 66.0)
    pulses[slow] = pulses[slow][:3] + (68.0,)
    folder = tmp_path / "pulse"
    cases.write_pulse(folder, pulses)
    values, _ = bench("pulse", folder)
    band = high_range_band(pulses)
    fast = 5 if slow == 2 else 2
    exact = overload_recovery(pulses[slow][0], 68.0, band)
    assert exact > overload_recovery(pulses[fast][0], 66.0, band) + 0.05e-9
    assert values["overload_recovery_ns"] == pytest.approx(exact * 1e9, abs=0.01)
    assert values["zt_hi_tr_dbohm"] == pytest.approx(66.7, abs=1e-3)


def test_pulse_bench_recovery_stops_at_the_near_edge(tmp_path):
    # the near change shifts out once the pin has switched, so the overload before it is judged up to the edge
    pulses = list(cases.PULSES)
    pulses[5] = (350e-9, 100e-6, "hi", 66.0)
    time, out, current, level = cases.pulse_record(pulses)
    out = out + 20e-3 * (time > cases.NEAR_EDGES[0] + 0.75 * cases.PULSE_EDGE)
    cases.write_wrdata(tmp_path / "pulse.txt", "time", time,
                       [("v(out)", out), ("i(vpd)", current), ("v(range)", level),
                        ("v(near)", cases.pin_level(time, cases.NEAR_EDGES))])
    values, _ = bench("pulse", tmp_path)
    exact = overload_recovery(350e-9, 66.0, high_range_band(pulses))
    assert values["overload_recovery_ns"] == pytest.approx(exact * 1e9, abs=0.01)
    assert values["zt_near_tr_dbohm"] == pytest.approx(41.6, abs=1e-3)


def test_pulse_bench_overload_in_near_range_uses_the_near_band(tmp_path):
    pulses = list(cases.PULSES)
    pulses[2] = (140e-9, 5e-6, "hi", 66.0)
    pulses[7] = (500e-9, 300e-6, "near", 42.0)
    folder = tmp_path / "pulse"
    cases.write_pulse(folder, pulses)
    values, _ = bench("pulse", folder)
    band = ordinary_band(pulses, "near", 50e-6)
    exact = overload_recovery(500e-9, 42.0, band, 300e-6)
    assert abs(exact - overload_recovery(500e-9, 42.0, high_range_band(pulses), 300e-6)) > 0.1e-9
    assert values["overload_recovery_ns"] == pytest.approx(exact * 1e9, abs=0.01)
    assert values["zt_near_tr_dbohm"] == pytest.approx(42.3, abs=1e-3)


def pulse_case(tmp_path, zt, range_edges=cases.RANGE_EDGES, near_edges=cases.NEAR_EDGES):
    pulses = [(start, step, kind, zt.get(index, value)) for index, (start, step, kind, value) in enumerate(cases.PULSES)]
    folder = tmp_path / "pulse"
    cases.write_pulse(folder, pulses, range_edges, near_edges)
    return folder


@pytest.mark.parametrize("zt, hi, lo, error", [
    ({0: 66.9, 1: 65.8}, 66.9, 53.2, 0.9),
    ({0: 65.8, 1: 66.9}, 66.9, 53.2, 0.9),
    ({0: 66.2, 1: 66.3, 5: 64.9}, 64.9, 53.2, 1.1),
    ({3: 53.5, 4: 54.75}, 66.7, 54.75, 0.75),
    ({3: 54.75, 4: 53.5}, 66.7, 54.75, 0.75),
    ({3: 54.7, 4: 54.9}, 66.7, 54.9, 0.9),
    ({6: 44.0, 7: 40.5}, 66.7, 53.2, 0.8),
])
def test_pulse_bench_picks_the_farthest(tmp_path, zt, hi, lo, error):
    values, _ = bench("pulse", pulse_case(tmp_path, zt))
    assert values["zt_hi_tr_dbohm"] == pytest.approx(hi, abs=1e-3)
    assert values["zt_lo_tr_dbohm"] == pytest.approx(lo, abs=1e-3)
    assert values["gain_err_db"] == pytest.approx(error, abs=1e-3)


@pytest.mark.parametrize("zt, near", [
    ({6: 42.5, 7: 41.8}, 42.5),
    ({6: 41.8, 7: 42.5}, 42.5),
    ({6: 41.3, 7: 42.6}, 41.3),
    ({6: 42.6, 7: 41.3}, 41.3),
])
def test_pulse_bench_picks_the_farthest_near_pulse(tmp_path, zt, near):
    values, _ = bench("pulse", pulse_case(tmp_path, zt))
    assert values["zt_near_tr_dbohm"] == pytest.approx(near, abs=1e-3)
    assert values["near_err_db"] == pytest.approx(abs(near - 42.0), abs=1e-3)
    assert values["gain_err_db"] == pytest.approx(0.8, abs=1e-3)


@pytest.mark.parametrize("range_edges", [[195e-9, 325e-9], [195e-9, 325e-9, 380e-9], cases.RANGE_EDGES])
def test_pulse_bench_near_pin_selects_near_whatever_the_range_pin(tmp_path, range_edges):
    values, _ = bench("pulse", pulse_case(tmp_path, {}, range_edges))
    assert values["zt_near_tr_dbohm"] == pytest.approx(41.6, abs=1e-3)
    assert values["zt_lo_tr_dbohm"] == pytest.approx(53.2, abs=1e-3)


def test_pulse_bench_without_overload(tmp_path):
    pulses = [pulse for pulse in cases.PULSES if pulse[1] != 100e-6]
    folder = tmp_path / "pulse"
    cases.write_pulse(folder, pulses)
    values, _ = bench("pulse", folder)
    assert "overload_overshoot_pct" not in values and "overload_recovery_ns" not in values
    assert values["gain_err_db"] == pytest.approx(0.8, abs=1e-3)
    assert values["near_err_db"] == pytest.approx(0.4, abs=1e-3)


def test_pulse_bench_without_low_range_fails(tmp_path):
    folder = pulse_case(tmp_path, {}, range_edges=[])
    with pytest.raises(PostError, match="no 5 uA pulse in the lo range"):
        post.run("pulse", folder)


def test_pulse_bench_without_near_range_fails(tmp_path):
    # without the near pin the 50 uA pulses are overloads of the high and low ranges
    folder = pulse_case(tmp_path, {}, near_edges=[])
    with pytest.raises(PostError, match="no 50 uA pulse in the near range"):
        post.run("pulse", folder)


def test_pulse_bench_without_near_pin_fails(tmp_path):
    time, out, current, level = cases.pulse_record()
    cases.write_wrdata(tmp_path / "pulse.txt", "time", time,
                       [("v(out)", out), ("i(vpd)", current), ("v(range)", level)])
    with pytest.raises(PostError, match=r"no vector v\(near\)"):
        post.run("pulse", tmp_path)


@pytest.mark.parametrize("index, step, message", [
    (1, 12e-6, "steps 12 uA, neither 5 uA nor an overload in the hi range"),
    (6, 5e-6, "steps 5 uA, neither 50 uA nor an overload in the near range"),
    (7, 150e-6, "steps 150 uA, neither 50 uA nor an overload in the near range"),
])
def test_pulse_bench_with_odd_step_fails(tmp_path, index, step, message):
    pulses = list(cases.PULSES)
    pulses[index] = (pulses[index][0], step) + pulses[index][2:]
    folder = tmp_path / "pulse"
    cases.write_pulse(folder, pulses)
    with pytest.raises(PostError, match=message):
        post.run("pulse", folder)


@pytest.mark.parametrize("range_edges, near_edges", [
    ([230e-9, 325e-9, 470e-9], cases.NEAR_EDGES),
    (cases.RANGE_EDGES, [400e-9, 440e-9]),
])
def test_pulse_bench_with_pin_edge_in_pulse_fails(tmp_path, range_edges, near_edges):
    folder = pulse_case(tmp_path, {}, range_edges, near_edges)
    with pytest.raises(ValueError, match="not steady"):
        post.run("pulse", folder)


# near-range linearity

def lin_case(tmp_path, points):
    folder = tmp_path / "lin"
    cases.write_lin(folder, points)
    return folder


def test_lin_bench():
    values, notes = bench("lin", CASES / "lin")
    assert not notes
    assert list(values) == ["lin_near_ua", "lin_near_bound", "lin_near_moved_db"]
    # 150 uA moved 0.7 dB and 200 uA 1.4 dB: 150 * (200 / 150) ** (0.3 / 0.7)
    assert values["lin_near_ua"] == pytest.approx(169.684, abs=0.01)
    assert values["lin_near_bound"] == 0.0
    assert values["lin_near_moved_db"] == pytest.approx(3.6, abs=1e-3)


def test_lin_bench_on_compression(tmp_path):
    points = [(step, 84.0 - zt) for step, zt in cases.LIN]
    values, _ = bench("lin", lin_case(tmp_path, points))
    assert values["lin_near_ua"] == pytest.approx(169.684, abs=0.01)
    assert values["lin_near_moved_db"] == pytest.approx(3.6, abs=1e-3)


def test_lin_bench_takes_the_first_crossing(tmp_path):
    # 25 uA moves 2 dB, 50 uA is back within 1 dB: 10 * (25 / 10) ** (1 / 2)
    points = [(10e-6, 42.0), (25e-6, 44.0), (50e-6, 42.5), (100e-6, 45.0)]
    values, _ = bench("lin", lin_case(tmp_path, points))
    assert values["lin_near_ua"] == pytest.approx(10 * math.sqrt(2.5), abs=0.01)
    assert values["lin_near_bound"] == 0.0


def test_lin_bench_without_crossing_gives_the_largest_pulse(tmp_path):
    points = [(step, 42.0 + 0.1 * number) for number, (step, _) in enumerate(cases.LIN)]
    values, _ = bench("lin", lin_case(tmp_path, points))
    assert values["lin_near_ua"] == pytest.approx(400.0, abs=0.01)
    assert values["lin_near_bound"] == 1.0
    assert values["lin_near_moved_db"] == pytest.approx(0.7, abs=1e-3)


def test_lin_bench_with_two_pulses_fails(tmp_path):
    with pytest.raises(PostError, match="2 pulses, at least 3"):
        post.run("lin", lin_case(tmp_path, cases.LIN[:2]))


def test_lin_bench_with_falling_amplitudes_fails(tmp_path):
    points = list(cases.LIN)
    points[3], points[4] = points[4], points[3]
    with pytest.raises(PostError, match="do not rise"):
        post.run("lin", lin_case(tmp_path, points))


def test_lin_bench_with_missing_file_fails(tmp_path):
    with pytest.raises(PostError, match="lin.txt: file not found"):
        post.run("lin", tmp_path)


# start-up

def startup_figures(name, out_final, out_tau, in_final, in_tau):
    return {f"settle_{name}_us": out_tau * math.log(out_final / 0.02) * 1e6,
            f"settle_in_{name}_us": in_tau * math.log(in_final / 0.02) * 1e6,
            f"in_{name}_v": in_final}


def test_startup_bench():
    values, _ = bench("startup", CASES / "startup")
    expected = {}
    for name, wave in cases.STARTUP.items():
        expected.update(startup_figures(name, *wave))
    assert list(values) == ["settle_us", "in_min_v", "iref_max_v"] + list(expected) + ["change_settle_us"]
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, abs=0.05 if name.startswith("settle") else 1e-5)
    assert values["settle_us"] == values["settle_in_near_us"]
    assert values["settle_in_near_us"] > values["settle_lo_us"] + 20
    assert values["in_min_v"] == pytest.approx(0.8, abs=1e-5)
    assert values["iref_max_v"] == pytest.approx(1.1, abs=1e-5)
    step, tau = cases.STARTUP_CHANGE
    # the grid's 50 ns samples put the crossing up to one step late
    assert values["change_settle_us"] == pytest.approx(tau * math.log(step / 1e-3) * 1e6, abs=0.06)


@pytest.mark.parametrize("high", ["hi", "lo", "near"])
def test_startup_bench_takes_the_highest_iref(tmp_path, high):
    for name, wave in cases.STARTUP.items():
        cases.write_startup(tmp_path, name, *wave, iref_peak=1.6 if name == high else 0.75)
    cases.write_startup_change(tmp_path, *cases.STARTUP_CHANGE)
    values, _ = bench("startup", tmp_path)
    assert values["iref_max_v"] == pytest.approx(1.6, abs=1e-5)


@pytest.mark.parametrize("tau", [0.5e-6, 3e-6])
def test_startup_bench_change_after_start(tmp_path, tau):
    folder = copy_case("startup", tmp_path)
    cases.write_startup_change(folder, 10e-3, tau)
    values, _ = bench("startup", folder)
    assert values["change_settle_us"] == pytest.approx(tau * math.log(10) * 1e6, abs=0.06)


def test_startup_bench_change_record_too_short_fails(tmp_path):
    folder = copy_case("startup", tmp_path)
    cases.write_startup_change(folder, 4e-3, 1e-6, stop=190e-6)
    with pytest.raises(PostError, match="less than 50 us"):
        post.run("startup", folder)


def test_startup_bench_without_change_record_fails(tmp_path):
    folder = copy_case("startup", tmp_path)
    (folder / "startup_change.txt").unlink()
    with pytest.raises(PostError, match="startup_change.txt: file not found"):
        post.run("startup", folder)


def test_startup_bench_without_iref_fails(tmp_path):
    folder = copy_case("startup", tmp_path)
    time = np.linspace(0, cases.STARTUP_STOP, 801)
    cases.write_wrdata(folder / "startup_hi.txt", "time", time,
                       [("v(out)", cases.startup_wave(time, 1.5, 10e-6)), ("v(in)", cases.startup_wave(time, 0.9, 5e-6))])
    with pytest.raises(PostError, match=r"startup_hi.txt: no vector v\(iref\)"):
        post.run("startup", folder)


@pytest.mark.parametrize("name, vector", [("hi", "out"), ("near", "out"), ("hi", "in"), ("lo", "in")])
def test_startup_bench_takes_the_slowest(tmp_path, name, vector):
    waves = dict(cases.STARTUP)
    out_final, out_tau, in_final, in_tau = waves[name]
    if vector == "out":
        waves[name] = (out_final, 35e-6, in_final, in_tau)
    else:
        waves[name] = (out_final, out_tau, in_final, 35e-6)
    for other, wave in waves.items():
        cases.write_startup(tmp_path, other, *wave)
    cases.write_startup_change(tmp_path, *cases.STARTUP_CHANGE)
    values, _ = bench("startup", tmp_path)
    figure = f"settle_{name}_us" if vector == "out" else f"settle_in_{name}_us"
    assert values["settle_us"] == values[figure]
    assert values["settle_us"] == pytest.approx(startup_figures(name, *waves[name])[figure], abs=0.05)


@pytest.mark.parametrize("low", ["hi", "lo", "near"])
def test_startup_bench_reports_the_lowest_input_level(tmp_path, low):
    # a latched input stage leaves in low; judging it is the limit's task, so the figures still come out
    for name, (out_final, out_tau, in_final, in_tau) in cases.STARTUP.items():
        cases.write_startup(tmp_path, name, out_final, out_tau, 0.12 if name == low else in_final, in_tau)
    cases.write_startup_change(tmp_path, *cases.STARTUP_CHANGE)
    values, _ = bench("startup", tmp_path)
    assert values["in_min_v"] == pytest.approx(0.12, abs=1e-5)
    assert values[f"in_{low}_v"] == values["in_min_v"]
    assert sum(values[f"in_{name}_v"] < 0.5 for name in cases.STARTUP) == 1


def test_startup_bench_without_input_node_fails(tmp_path):
    folder = copy_case("startup", tmp_path)
    time = np.linspace(0, cases.STARTUP_STOP, 801)
    cases.write_wrdata(folder / "startup_lo.txt", "time", time, [("v(out)", cases.startup_wave(time, 1.4, 20e-6))])
    with pytest.raises(PostError, match=r"startup_lo.txt: no vector v\(in\)"):
        post.run("startup", folder)


def test_startup_bench_without_near_run_fails(tmp_path):
    folder = copy_case("startup", tmp_path)
    (folder / "startup_near.txt").unlink()
    with pytest.raises(PostError, match="startup_near.txt: file not found"):
        post.run("startup", folder)


def test_startup_bench_with_input_still_ringing_fails(tmp_path):
    folder = copy_case("startup", tmp_path)
    time = np.linspace(0, cases.STARTUP_STOP, 801)
    ring = cases.startup_wave(time, 0.9, 5e-6) + 0.05 * np.sin(2 * np.pi * 100e3 * time)
    cases.write_wrdata(folder / "startup_hi.txt", "time", time,
                       [("v(out)", cases.startup_wave(time, 1.5, 10e-6)), ("v(in)", ring)])
    with pytest.raises(ValueError, match="does not settle"):
        post.run("startup", folder)


# command line

def test_cli_reads_signoff_dir():
    run = cli("ac", folder=CASES / "ac")
    assert run.returncode == 0, run.stderr
    values, _ = figures(run.stdout.splitlines())
    assert values["zt_hi_dbohm"] == pytest.approx(66.0, abs=1e-3)


def test_cli_dir_option_wins(tmp_path):
    run = cli("loop", "--dir", str(CASES / "loop"), folder=tmp_path)
    assert run.returncode == 0, run.stderr
    assert "pm_hi_deg = " in run.stdout


def test_cli_without_folder_fails():
    run = cli("ac")
    assert run.returncode != 0
    assert "SIGNOFF_DIR" in run.stderr
    assert run.stdout == ""


def test_cli_unknown_bench_fails():
    run = cli("nobench", "--dir", str(CASES / "ac"))
    assert run.returncode != 0


@pytest.mark.parametrize("bad", ["missing", "empty.txt", "garbled.txt", "other_vector.txt", "nan.txt"])
def test_cli_fails_on_bad_input(tmp_path, bad):
    folder = copy_case("ac", tmp_path)
    target = folder / "ac_lo.txt"
    if bad == "missing":
        target.unlink()
    else:
        target.write_text((BAD / bad).read_text())
    run = cli("ac", "--dir", str(folder))
    assert run.returncode == 1
    assert run.stdout == ""
    assert run.stderr.startswith("post ac: ")
    assert "ac_lo.txt" in run.stderr


def test_cli_fails_without_noise_parts(tmp_path):
    folder = copy_case("noise", tmp_path)
    (folder / "noise_parts.txt").unlink()
    run = cli("noise", "--dir", str(folder))
    assert run.returncode == 1
    assert "noise_parts.txt" in run.stderr
