import math

import numpy as np
import pytest
from scipy.optimize import brentq

import make_cases as cases
from agor import post, table
from test_measure import second_order_bandwidth
from test_post import CASES

GAIN, F0, Q = 2000.0, 600e6, 0.8


def figures(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def frequency():
    return cases.decade_grid(1e5, 1e10, 40)


# block benches

def test_input_bench(tmp_path):
    freq = frequency()
    cases.write_wrdata(tmp_path / "input_hi.txt", "frequency", freq,
                       [("v(xdut.xcore.o1)", cases.second_order(freq, GAIN, F0, Q))])
    values = figures(post.run("input", tmp_path))
    ref = abs(cases.second_order(np.array([1e6]), GAIN, F0, Q)[0])
    assert values["zt_o1_hi_dbohm"] == pytest.approx(20 * math.log10(ref), abs=2e-4)
    assert values["bw_hi_mhz"] == pytest.approx(second_order_bandwidth(GAIN, F0, Q, ref) / 1e6, rel=2e-3)


def test_postamp_bench(tmp_path):
    freq = frequency()
    cases.write_wrdata(tmp_path / "postamp.txt", "frequency", freq, [("h", cases.two_pole(freq, 0.9, 800e6, 5e9))])
    values = figures(post.run("postamp", tmp_path))
    assert values["gain_db"] == pytest.approx(20 * math.log10(0.9), abs=1e-3)
    ref = abs(cases.two_pole(np.array([1e6]), 0.9, 800e6, 5e9)[0])
    edge = brentq(lambda f: abs(cases.two_pole(np.array([f]), 0.9, 800e6, 5e9)[0]) - ref / math.sqrt(2), 1e8, 5e9)
    assert values["bw_mhz"] == pytest.approx(edge / 1e6, rel=2e-3)
    assert values["peak_db"] == 0.0


def test_postamp_bench_wants_complex_data(tmp_path):
    freq = frequency()
    cases.write_wrdata(tmp_path / "postamp.txt", "frequency", freq, [("h", np.abs(cases.two_pole(freq, 0.9, 8e8, 5e9)))])
    with pytest.raises(post.PostError, match="complex"):
        post.run("postamp", tmp_path)


# range bench: out settles exponentially after each change of range or near

BAND = 1e-3
NAMES = ["1_hi_lo", "2_lo_near", "3_near_lo", "4_lo_hi", "5_hi_near", "6_near_near", "7_near_hi"]


def expected(step, tau):
    return tau * math.log(abs(step) / BAND) * 1e6


def changed(number, step, tau, changes=cases.RANGE_CHANGES):
    changes = list(changes)
    changes[number] = changes[number][:3] + (step, tau)
    return changes


def test_range_bench():
    values = figures(post.run("range", CASES / "range"))
    assert list(values) == (["settle_us"] + [f"{kind}_{name}_{unit}" for name in NAMES
                                             for kind, unit in (("settle", "us"), ("glitch", "mv"))]
                            + ["stop_after_change_us"] + [f"stop_{name}_us" for name in NAMES])
    for name, (_, _, _, step, tau) in zip(NAMES, cases.RANGE_CHANGES):
        assert values[f"settle_{name}_us"] == pytest.approx(expected(step, tau), rel=2e-3)
        assert values[f"glitch_{name}_mv"] == pytest.approx(abs(step) * 1e3, abs=1e-5)
    assert values["settle_us"] == values["settle_7_near_hi_us"]
    assert values["settle_7_near_hi_us"] > values["settle_2_lo_near_us"] + 1


def test_range_bench_times_the_last_stop_edge_after_each_change():
    values = figures(post.run("range", CASES / "range"))
    for name, (_, _, _, step, tau) in zip(NAMES, cases.RANGE_CHANGES):
        held = tau * math.log(step / cases.RANGE_STOP_THRESHOLD) if step > cases.RANGE_STOP_THRESHOLD else 0.0
        assert values[f"stop_{name}_us"] == pytest.approx(held * 1e6, abs=0.03)
    assert values["stop_after_change_us"] == values["stop_5_hi_near_us"]


def test_range_bench_without_stop_edges_is_zero(tmp_path):
    changes = [change[:3] + (-abs(change[3]), change[4]) for change in cases.RANGE_CHANGES]
    cases.write_range(tmp_path, changes)
    values = figures(post.run("range", tmp_path))
    assert values["stop_after_change_us"] == 0.0


@pytest.mark.parametrize("slow", [0, 3])
def test_range_bench_takes_the_slowest_change(tmp_path, slow):
    changes = changed(slow, 9e-3, 3e-6, changed(6, -2e-3, 0.5e-6))
    cases.write_range(tmp_path, changes)
    values = figures(post.run("range", tmp_path))
    assert values["settle_us"] == values[f"settle_{NAMES[slow]}_us"]
    assert values["settle_us"] == pytest.approx(expected(9e-3, 3e-6), rel=1e-3)


def test_range_bench_within_band_is_zero(tmp_path):
    changes = [change[:3] + (0.5e-3 * (-1) ** number, 1e-6) for number, change in enumerate(cases.RANGE_CHANGES)]
    cases.write_range(tmp_path, changes)
    values = figures(post.run("range", tmp_path))
    assert values["settle_us"] == 0.0
    assert values["glitch_2_lo_near_mv"] == pytest.approx(0.5, abs=1e-5)


def test_range_bench_reads_the_level_50_us_after_each_change(tmp_path):
    # a slow drift after change 5 is judged against its level 50 us on, not against where it heads
    first, second = cases.RANGE_CHANGES[4][0], cases.RANGE_CHANGES[5][0]
    drift, tau = 50e-3, 20e-6

    def tail(time):
        inside = (time > first) & (time < second + cases.PULSE_EDGE / 2)
        return np.where(inside, drift * np.exp(-(time - first) / tau), 0.0)

    cases.write_range(tmp_path, tail=tail)
    values = figures(post.run("range", tmp_path))
    final = drift * math.exp(-(second - first) / tau)
    late = -tau * math.log(BAND / drift + final / drift) - cases.PULSE_EDGE
    assert late == pytest.approx(45.64e-6, abs=0.01e-6)
    assert values["settle_5_hi_near_us"] == pytest.approx(late * 1e6, rel=1e-3)
    assert values["settle_us"] == values["settle_5_hi_near_us"]
    step = cases.RANGE_CHANGES[4][3]
    assert values["glitch_5_hi_near_mv"] == pytest.approx((drift + step - final) * 1e3, abs=1e-3)
    assert values["settle_4_lo_hi_us"] == pytest.approx(expected(-5e-3, 1.5e-6), rel=2e-3)
    assert values["settle_6_near_near_us"] == pytest.approx(expected(2e-3, 0.6e-6), rel=2e-3)


@pytest.mark.parametrize("changes, stop, message", [
    ([change if number != 3 else (150e-6,) + change[1:] for number, change in enumerate(cases.RANGE_CHANGES)],
     cases.RANGE_STOP, "change 3 at 110 us has no 50 us"),
    (cases.RANGE_CHANGES, 350e-6, "change 7 at 310 us has no 50 us"),
])
def test_range_bench_with_a_short_window_fails(tmp_path, changes, stop, message):
    cases.write_range(tmp_path, changes, stop)
    with pytest.raises(post.PostError, match=message):
        post.run("range", tmp_path)


@pytest.mark.parametrize("changes", [
    [(10e-6, 1, 0, 4e-3, 1e-6), (60e-6, 0, 0, 4e-3, 1e-6)],
    [(10e-6, 0, 1, 4e-3, 1e-6), (60e-6, 0, 0, 4e-3, 1e-6)],
    [],
])
def test_range_bench_with_a_pin_that_never_changes_fails(tmp_path, changes):
    cases.write_range(tmp_path, changes, 110e-6)
    with pytest.raises(post.PostError, match="never changes"):
        post.run("range", tmp_path)


def test_range_bench_that_rings_to_the_end_of_a_window_fails(tmp_path):
    def ring(time):
        return 5e-3 * np.sin(2 * np.pi * 0.37e6 * time) * ((time > 90e-6) & (time < 110e-6))

    cases.write_range(tmp_path, tail=ring)
    with pytest.raises(ValueError, match="does not settle"):
        post.run("range", tmp_path)


def test_range_bench_without_near_pin_fails(tmp_path):
    time, out, range_pin, _ = cases.range_record()
    cases.write_wrdata(tmp_path / "range.txt", "time", time, [("v(out)", out), ("v(range)", range_pin)])
    with pytest.raises(post.PostError, match=r"no vector v\(near\)"):
        post.run("range", tmp_path)


def test_range_bench_with_missing_file_fails(tmp_path):
    with pytest.raises(post.PostError, match="range.txt: file not found"):
        post.run("range", tmp_path)


# results table

def test_results_label_follows_drawn_cells(tmp_path):
    drawn = tmp_path / "drawn.toml"
    drawn.write_text('[[cell]]\nname = "agor_input"\nlayout = "build/gds/agor_input.gds"\n')
    plain = tmp_path / "plain.toml"
    plain.write_text('[library]\ncells = ["agor_input"]\n')
    assert table.netlist_label(drawn) == "extracted"
    assert table.netlist_label(plain) is None


def test_results_source_names_the_model():
    from agor import results

    assert results.source({"figure": "model.bw_err_pct"}, "extracted").startswith("model,")
    assert results.source({"figure": "ac.zt_hi_dbohm"}, "extracted") == "transistors, extracted core"


# headroom record

def test_headroom_reads_the_summary_line(tmp_path):
    from agor import headroom

    log = tmp_path / "tt.log"
    log.write_text("note: something\nheadroom tt: g_v=0.39287, m12_margin_v=0.25055, m5_margin_v=-1e-3\nNot a sign-off.\n")
    assert headroom.read_run(log) == {"g_v": 0.39287, "m12_margin_v": 0.25055, "m5_margin_v": -1e-3}


@pytest.mark.parametrize("text", ["Not a sign-off.\n", "headroom tt: no figures here\n"])
def test_headroom_without_figures_fails(tmp_path, text):
    from agor import headroom

    log = tmp_path / "tt.log"
    log.write_text(text)
    with pytest.raises(ValueError):
        headroom.read_run(log)
