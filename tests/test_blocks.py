import math

import numpy as np
import pytest
from scipy.optimize import brentq

import make_cases as cases
from agor import post, table
from test_measure import second_order_bandwidth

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


# range bench: out settles exponentially after each change of the pin

CHANGES = (2e-6, 22e-6)
STOP = 42e-6
BAND = 1e-3


def range_record(folder, steps, taus, changes=CHANGES):
    time = np.linspace(0, STOP, 42001)
    level = np.zeros_like(time)
    out = np.full_like(time, 1.43)
    high = False
    for change, step, tau in zip(changes, steps, taus):
        high = not high
        after = time >= change
        level[after] = 1.8 if high else 0.0
        out[after] = 1.43 + step * np.exp(-(time[after] - change) / tau)
    cases.write_wrdata(folder / "range.txt", "time", time, [("v(out)", out), ("v(range)", level)])


def expected(step, tau):
    return tau * math.log(abs(step) / BAND) * 1e6


def test_range_bench(tmp_path):
    range_record(tmp_path, (4e-3, -6e-3), (1e-6, 2e-6))
    values = figures(post.run("range", tmp_path))
    assert values["settle_lo_us"] == pytest.approx(expected(4e-3, 1e-6), rel=1e-3)
    assert values["settle_hi_us"] == pytest.approx(expected(-6e-3, 2e-6), rel=1e-3)
    assert values["settle_us"] == values["settle_hi_us"]


def test_range_bench_takes_the_slower_change(tmp_path):
    range_record(tmp_path, (-6e-3, 4e-3), (2e-6, 1e-6))
    values = figures(post.run("range", tmp_path))
    assert values["settle_us"] == values["settle_lo_us"]
    assert values["settle_lo_us"] > values["settle_hi_us"]


def test_range_bench_within_band_is_zero(tmp_path):
    range_record(tmp_path, (0.5e-3, -0.2e-3), (1e-6, 1e-6))
    assert figures(post.run("range", tmp_path))["settle_us"] == 0.0


def test_range_bench_without_change_fails(tmp_path):
    range_record(tmp_path, (), ())
    with pytest.raises(post.PostError, match="never changes"):
        post.run("range", tmp_path)


def test_range_bench_with_one_change_fails(tmp_path):
    range_record(tmp_path, (4e-3,), (1e-6,), changes=(2e-6,))
    with pytest.raises(post.PostError, match="1 range changes"):
        post.run("range", tmp_path)


def test_range_bench_with_slow_drift_reads_late(tmp_path):
    # a drift slower than the window is judged against the window's end, so it reads late
    range_record(tmp_path, (4e-3, 50e-3), (1e-6, 20e-6))
    values = figures(post.run("range", tmp_path))
    assert values["settle_us"] == values["settle_hi_us"] > 15


def test_range_bench_that_rings_to_the_end_fails(tmp_path):
    range_record(tmp_path, (4e-3, 4e-3), (1e-6, 1e-6))
    data = post.read_wrdata(tmp_path / "range.txt")
    out = data.real("v(out)") + 5e-3 * np.sin(2 * np.pi * 1e6 * data.scale) * (data.scale > 30e-6)
    cases.write_wrdata(tmp_path / "range.txt", "time", data.scale,
                       [("v(out)", out), ("v(range)", data.real("v(range)"))])
    with pytest.raises(ValueError, match="does not settle"):
        post.run("range", tmp_path)


def test_range_bench_with_missing_file_fails(tmp_path):
    with pytest.raises(post.PostError):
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
