import copy
import json
import math

import numpy as np
import pytest

from agor import model, model_bench

FREQ = np.logspace(5, 10, 11)


def _flat(value):
    return [value] * FREQ.size


def _case(**changes):
    # a bare input stage: no gate coupling, no output conductances, a servo far below the band
    raw = {
        "input": {
            "g_m2": 0.6e-3, "g_m11": 0.45e-3, "g_ds11": 0.0, "g_o1": 0.0, "g_in": 0.0, "r_g": 3.5e3,
            "g_m1": 0.17e-3, "c_in": 150e-15, "c_o1": 60e-15, "c_g": 40e-15, "c_sink": 0.0,
            "c_in_o1": 0.0, "c_o1_in": 0.0, "c_o1_g": 0.0, "c_g_o1": 0.0, "c_in_g": 0.0, "c_g_in": 0.0,
            "g_m11b": 0.0, "r_gb": 0.0, "c_gb": 0.0, "c_gbg": 0.0,
        },
        "postamp": {"a0": -0.9, "f_a": 1e18, "g_out": 1e6, "c_out": 0.0, "c_o1": 20e-15},
        "servo": {"g_s": 1e-15, "f_s": 1e6, "g_sink": 0.0, "c_i": 5e-12, "r_in": 2e5, "c_in": 1e-21},
        "bench": {"c_pd": 200e-15, "r_pd": 1e15, "c_load": 0.0, "c_route_in": 10e-15,
                  "c_route_o1": 5e-15, "c_route_sink": 0.0, "ambient": 0.0, "temp": 27.0},
        "noise": {"freq": FREQ.tolist(), **{name: _flat(1e-24) for name in model.NOISE_SOURCES}},
    }
    for key, value in changes.items():
        group, name = key.split("__")
        raw[group][name] = value
    return raw


def _channel(**changes):
    return model.channel_from_raw("hi", _case(**changes))


def test_two_pole_known_answer():
    # with C_G = 0 the gate is quiet and the stage is the textbook two-pole loop
    channel = _channel()
    freq = np.logspace(6, 10, 41)
    s = 2j * math.pi * freq
    c_in = 150e-15 + 200e-15 + 10e-15
    c_o1 = 60e-15 + 20e-15 + 5e-15 + 1e-21
    g_m2, g_m11 = 0.6e-3, 0.45e-3
    expected = -0.9 * -g_m2 / (s * s * c_in * c_o1 + s * c_in * g_m11 + g_m11 * g_m2)
    np.testing.assert_allclose(channel.transimpedance(freq), expected, rtol=1e-6)

    figures = channel.figures()
    assert figures["gain_dbohm"] == pytest.approx(20 * math.log10(0.9 / g_m11), abs=1e-3)
    omega = math.sqrt(g_m11 * g_m2 / (c_in * c_o1))
    # -3 dB of a two-pole low-pass with its natural frequency and Q
    q = math.sqrt(g_m11 * g_m2 * c_in * c_o1) / (c_in * g_m11)
    x = 1 - 1 / (2 * q * q)
    f3 = omega / (2 * math.pi) * math.sqrt(x + math.sqrt(x * x + 1))
    assert figures["bw_mhz"] == pytest.approx(f3 / 1e6, rel=0.005)


def test_active_inductor_ends():
    stage = _channel(input__c_g_o1=20e-15).input
    assert abs(stage.active_inductor(np.array([0j]))[0]) == pytest.approx(1 / 0.45e-3)
    assert abs(stage.active_inductor(np.array([2j * math.pi * 1e15]))[0]) == pytest.approx(3.5e3, rel=1e-3)


def test_gate_network_lifts_the_response():
    # R_G above 1/g_m11 makes M11 look inductive, so the same stage peaks more with C_G than without
    flat = _channel().figures()["peak_db"]
    inductive = _channel(input__c_g_o1=20e-15, input__r_g=20e3).figures()["peak_db"]
    assert inductive > flat + 0.1


def test_noise_of_one_source_refers_to_the_input():
    # white current noise at in alone refers to the input as itself
    raw = _case()
    for name in model.NOISE_SOURCES:
        raw["noise"][name] = _flat(0.0)
    raw["noise"]["in"] = _flat(4e-24)
    channel = model.channel_from_raw("hi", raw)
    freq = np.array([1e6, 1e7, 1e8])
    resistor = 4 * model.BOLTZMANN * 300.15 / 1e15
    np.testing.assert_allclose(channel.input_noise(freq), 4e-24 + resistor, rtol=1e-6)
    assert channel.figures()["noise_na"] == pytest.approx(2e-12 * math.sqrt(149e6) * 1e9, rel=1e-3)


def test_m11_noise_enters_between_o1_and_in():
    raw = _case()
    for name in model.NOISE_SOURCES:
        raw["noise"][name] = _flat(0.0)
    raw["noise"]["m11"] = _flat(1e-24)
    channel = model.channel_from_raw("hi", raw)
    # at low frequency M2 and M11 make in's share of the current cancel only in part
    freq = np.array([1e6])
    to_out = channel._to_out(freq)
    expected = abs(to_out[0, 0] - to_out[0, 1]) ** 2 * 1e-24
    assert channel.output_noise(freq)[0] == pytest.approx(expected, rel=1e-9)
    assert expected > 0


@pytest.mark.parametrize("change, message", [
    (lambda raw: raw["input"].pop("g_m11"), "lacks g_m11"),
    (lambda raw: raw["input"].update(g_m2="fast"), "not a number"),
    (lambda raw: raw["input"].update(r_g=float("nan")), "not finite"),
    (lambda raw: raw["input"].update(r_g=-1.0), "must be positive"),
    (lambda raw: raw["input"].update(c_gain=1.0), "unknown parameters"),
    (lambda raw: raw["postamp"].update(f_a=0.0), "must be positive"),
    (lambda raw: raw.pop("servo"), "lacks servo"),
    (lambda raw: raw["noise"].update(o1=[1e-24]), "two numbers"),
    (lambda raw: raw["noise"].update(o1=_flat(1e-24)[:-1]), "points against"),
    (lambda raw: raw["noise"].update(g=_flat(-1e-24)), "negative"),
    (lambda raw: raw["noise"].pop("postamp"), "lacks postamp"),
])
def test_garbled_parameters_fail(change, message):
    raw = _case()
    change(raw)
    with pytest.raises(model.ModelError, match=message):
        model.channel_from_raw("hi", raw)


def test_load_needs_every_case(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps({"corner": "tt", "cases": {"hi": _case(), "lo": _case()}}))
    with pytest.raises(model.ModelError, match="hi_amb20"):
        model.load(path)
    path.write_text("{ not json")
    with pytest.raises(model.ModelError, match="not JSON"):
        model.load(path)
    with pytest.raises(model.ModelError, match="cannot read"):
        model.load(tmp_path / "missing.json")
    path.write_text(json.dumps({"corner": "tt", "cases": {name: _case() for name in model.CASES}}))
    assert sorted(model.load(path)) == sorted(model.CASES)


def test_noise_outside_its_grid_fails():
    with pytest.raises(model.ModelError, match="outside"):
        _channel().output_noise(np.array([1e3]))


# extraction from block runs

def _write_complex(path, freq, vectors):
    names = "".join(f" {name} {name}" for name in vectors)
    rows = [f"frequency{names}"]
    for k, f in enumerate(freq):
        rows.append(f"{f:.12e} " + " ".join(f"{v[k].real:.12e} {v[k].imag:.12e}" for v in vectors.values()))
    path.write_text("\n".join(rows) + "\n")


def _held_stage(folder, stage, share=None):
    # port currents of an element-level stage, written as the input deck writes them
    freq = np.logspace(5, 10, 101)
    s = 2j * math.pi * freq
    drain = source = np.zeros_like(s)
    if share:
        names = {name: 0.0 for name in model_bench.INPUT_NAMES}
        drain, source = model.InputStage(**names, **share).share(s)
    y = {
        ("in", "in"): stage["g_in"] + stage["g_ds11"] + stage["c_in"] * s,
        ("in", "o1"): -(stage["g_m11"] + stage["g_ds11"]) - stage["c_in_o1"] * s - drain,
        ("in", "g"): stage["g_m11"] - stage["c_in_g"] * s,
        ("in", "sink"): stage["g_m1"] + 0 * s,
        ("o1", "in"): stage["g_m2"] - stage["g_ds11"] - stage["c_o1_in"] * s,
        ("o1", "o1"): stage["g_o1"] + stage["g_m11"] + stage["g_ds11"] + stage["c_o1"] * s + source,
        ("o1", "g"): -stage["g_m11"] - stage["c_o1_g"] * s,
        ("o1", "sink"): 0 * s,
        ("g", "in"): -stage["c_g_in"] * s,
        ("g", "o1"): -stage["c_g_o1"] * s,
        ("g", "g"): 1 / stage["r_g"] + stage["c_g"] * s,
        ("g", "sink"): 0 * s,
        ("sink", "sink"): stage["c_sink"] * s,
    }
    for column in ("in", "o1", "g", "sink"):
        vectors = {f"i(v{row})": -y.get((row, column), 0 * s) for row in ("in", "o1", "g", "sink")}
        _write_complex(folder / f"y_{column}.txt", freq, vectors)


STAGE = {
    "g_m2": 0.61e-3, "g_m11": 0.43e-3, "g_ds11": 20e-6, "g_o1": 25e-6, "g_in": 1e-6, "r_g": 3.6e3,
    "g_m1": 0.17e-3, "c_in": 35e-15, "c_o1": 100e-15, "c_g": 57e-15, "c_sink": 60e-15,
    "c_in_o1": 14e-15, "c_o1_in": 23e-15, "c_o1_g": 14e-15, "c_g_o1": 19e-15, "c_in_g": 6e-15, "c_g_in": 1e-15,
}


def test_input_stage_extraction_known_answer(tmp_path):
    _held_stage(tmp_path, STAGE)
    extracted = model_bench.input_stage(tmp_path)
    for name, value in STAGE.items():
        assert extracted[name] == pytest.approx(value, rel=1e-6), name
    assert extracted["g_m11b"] == 0


def test_share_extraction_known_answer(tmp_path):
    share = {"g_m11b": 1.1e-3, "r_gb": 1.5e3, "c_gb": 50e-15, "c_gbg": 30e-15}
    high, low = tmp_path / "hi", tmp_path / "lo"
    high.mkdir()
    low.mkdir()
    _held_stage(high, STAGE)
    _held_stage(low, STAGE, share)
    found = model_bench.share_parameters(low, high)
    for name, value in share.items():
        assert found[name] == pytest.approx(value, rel=1e-3), name
    stage = model_bench.input_stage(low, found)
    assert stage["g_m11"] == pytest.approx(STAGE["g_m11"], rel=1e-6)
    assert stage["c_o1"] == pytest.approx(STAGE["c_o1"], rel=1e-3)


def test_share_extraction_without_a_share_fails(tmp_path):
    high, low = tmp_path / "hi", tmp_path / "lo"
    high.mkdir()
    low.mkdir()
    _held_stage(high, STAGE)
    _held_stage(low, STAGE)
    with pytest.raises(model_bench.BenchError, match="no share"):
        model_bench.share_parameters(low, high)


def test_garbled_block_run_fails(tmp_path):
    _held_stage(tmp_path, STAGE)
    (tmp_path / "y_g.txt").write_text("frequency i(vin) i(vin)\n1e5 oops 0\n")
    with pytest.raises(ValueError):
        model_bench.input_stage(tmp_path)
    (tmp_path / "y_g.txt").unlink()
    with pytest.raises(ValueError):
        model_bench.input_stage(tmp_path)


def test_spice_numbers():
    assert model_bench.spice_number("200f") == pytest.approx(200e-15)
    assert model_bench.spice_number("100meg") == pytest.approx(1e8)
    assert model_bench.spice_number("10K") == pytest.approx(1e4)
    with pytest.raises(model_bench.BenchError):
        model_bench.spice_number("lots")


def test_read_print_fails_on_garble(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("v(in) = 9.1e-01\nv(out) 1.4\n")
    with pytest.raises(model_bench.BenchError, match="unparsed"):
        model_bench.read_print(path, ["v(in)"])
    path.write_text("v(in) = 9.1e-01\n")
    with pytest.raises(model_bench.BenchError, match="no v\\(out\\)"):
        model_bench.read_print(path, ["v(in)", "v(out)"])
