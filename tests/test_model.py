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
            "g_m2": 0.6e-3, "g_m11": 0.45e-3, "g_ds11": 0.0, "g_o1": 0.0, "g_in": 0.0,
            "g_m10": 1 / 3.5e3, "g_g": 0.0, "g_vb11": 1e3, "g_m1": 0.17e-3,
            "c_in": 150e-15, "c_o1": 60e-15, "c_g": 40e-15, "c_vb11": 15e-12, "c_sink": 0.0,
            "c_in_o1": 0.0, "c_o1_in": 0.0, "c_o1_g": 0.0, "c_g_o1": 0.0, "c_in_g": 0.0, "c_g_in": 0.0,
            "c_g_vb11": 0.0, "c_vb11_g": 0.0, "g_m11b": 0.0, "r_gb": 0.0, "c_gb": 0.0, "c_gbg": 0.0,
            "c_gbd": 0.0, "g_m11n": 0.0, "r_gn": 0.0, "c_gn": 0.0, "c_gng": 0.0, "c_gnd": 0.0,
            "g_m2n": 0.0, "r_2n": 0.0, "c_2n": 0.0, "r_o1n": 0.0, "c_o1n": 0.0,
        },
        "postamp": {"a0": -0.9, "f_a": 1e18, "g_out": 1e6, "c_out": 0.0, "c_o1": 20e-15},
        "servo": {"g_s": 1e-15, "f_s": 1e6, "g_sink": 0.0, "c_i": 5e-12, "r_in": 2e5, "c_in": 1e-21},
        "bench": {"c_pd": 200e-15, "r_pd": 1e15, "c_load": 0.0, "c_route_in": 10e-15,
                  "c_route_o1": 5e-15, "c_route_sink": 0.0, "c_route_vb11": 0.0, "ambient": 0.0,
                  "temp": 27.0},
        "noise": {"freq": FREQ.tolist(), **{name: _flat(1e-24) for name in model.NOISE_SOURCES},
                  **{name: _flat(0.0) for name in model.NB_TRANSFERS}},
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
    assert figures["bw_mhz"] == pytest.approx(f3 / 1e6, rel=0.005, abs=0)


def test_active_inductor_ends():
    stage = _channel(input__c_g_o1=20e-15).input
    assert abs(stage.active_inductor(np.array([0j]))[0]) == pytest.approx(1 / 0.45e-3, rel=1e-9, abs=0)
    assert abs(stage.active_inductor(np.array([2j * math.pi * 1e15]))[0]) == pytest.approx(3.5e3, rel=1e-3, abs=0)


def test_active_inductor_in_the_loop():
    # a very large g_m2 holds in still, so M11's drain current equals the photocurrent and
    # v_o1 - v_g = -i/g_m11 with g behind R_G; this takes the g column and row of the nodal
    # matrix through their signs, and o1 sees Z_f, which also counts the current in C_G
    c_g = 20e-15
    channel = _channel(input__g_m2=1e3, input__c_g_o1=c_g, input__c_o1_g=c_g, input__c_g=c_g,
                       input__c_o1=c_g, input__g_m10=1 / 20e3, postamp__c_o1=0.0, bench__c_route_o1=0.0,
                       servo__c_in=1e-30)
    freq = np.logspace(6, 10, 21)
    s = 2j * math.pi * freq
    expected = 0.9 * (20e3 * c_g * s + 1) / 0.45e-3
    np.testing.assert_allclose(channel.transimpedance(freq), expected, rtol=1e-4)

    y = channel.admittance(s)
    o1, g = model.NODES.index("o1"), model.NODES.index("g")
    into_o1 = y[:, o1, o1] - y[:, o1, g] * y[:, g, o1] / y[:, g, g]
    np.testing.assert_allclose(1 / into_o1, channel.input.active_inductor(s), rtol=1e-9)


def test_vb11_in_series_with_the_gate_network():
    # vb11 behind 1/g_vb11 adds to M10's diode resistance at g, so R_G reads 20k + 5k
    c_g = 20e-15
    channel = _channel(input__g_m2=1e3, input__c_g_o1=c_g, input__c_o1_g=c_g, input__c_g=c_g,
                       input__c_o1=c_g, input__g_m10=1 / 20e3, input__g_vb11=1 / 5e3, input__c_vb11=1e-30,
                       postamp__c_o1=0.0, bench__c_route_o1=0.0, servo__c_in=1e-30)
    freq = np.logspace(6, 9, 13)
    s = 2j * math.pi * freq
    expected = 0.9 * (25e3 * c_g * s + 1) / 0.45e-3
    np.testing.assert_allclose(channel.transimpedance(freq), expected, rtol=1e-4)


def test_servo_sets_the_low_frequency_response():
    # the integrator's finite gain A = g_s/g_sink adds g_m1 A to g_m11 at DC, and the corner
    # follows g_m1 g_s/C_I; a swapped sign would turn the high-pass into a gain
    g_s, g_sink, c_i, g_m1, g_m11 = 4e-6, 1e-8, 5e-12, 0.17e-3, 0.45e-3
    channel = _channel(servo__g_s=g_s, servo__g_sink=g_sink, servo__c_i=c_i, servo__f_s=1e9)
    freq = np.array([1e-3, 1e2, 1e3, 1e4, 1e5])
    s = 2j * math.pi * freq
    expected = 0.9 / (g_m11 + g_m1 * g_s / (g_sink + c_i * s))
    np.testing.assert_allclose(channel.transimpedance(freq), expected, rtol=2e-3)
    assert channel.ambient_shift(20e-6) == pytest.approx(0.9 * 20e-6 / (g_m11 + g_m1 * g_s / g_sink), rel=1e-3, abs=0)


def test_shares_add_to_m11_in_the_loop():
    # with in held by a large g_m2, each share's drain current follows v_o1 through its gate
    # network, which leaves the gate at vb11 at low frequency and pulls it to o1 above 1/(R C_G)
    low = {"g_m11b": 1.1e-3, "r_gb": 2e3, "c_gb": 50e-15}
    near = {"g_m11n": 3.2e-3, "r_gn": 600.0, "c_gn": 150e-15}
    # C_gd adds to the gate's load and carries current into in as the gate moves
    near_gd = {**near, "c_gnd": 20e-15}
    channel = _channel(input__g_m2=1e3, **{f"input__{name}": value for name, value in {**low, **near}.items()})
    freq = np.logspace(6, 9.5, 15)
    s = 2j * math.pi * freq
    conductance = (0.45e-3 + 1.1e-3 / (1 + 2e3 * 50e-15 * s) + 3.2e-3 / (1 + 600 * 150e-15 * s))
    np.testing.assert_allclose(channel.transimpedance(freq), 0.9 / conductance, rtol=1e-4)
    assert channel.transimpedance(np.array([1e3]))[0] == pytest.approx(0.9 / 4.75e-3, rel=1e-6, abs=0)

    # the near share alone is what the near range adds
    only_near = _channel(input__g_m2=1e3, **{f"input__{name}": value for name, value in near_gd.items()})
    gate = 150e-15 * s / (1 / 600 + 170e-15 * s)
    conductance = 0.45e-3 + 3.2e-3 * (1 - gate) + 20e-15 * s * gate
    np.testing.assert_allclose(only_near.transimpedance(freq), 0.9 / conductance, rtol=1e-4)


def test_m2n_adds_to_m2_in_the_loop():
    # with its switch shorted M2n is a second M2 whose gate loads in: the two-pole loop on
    # g_m2 + g_m2n and c_in + c_2n
    channel = _channel(input__g_m2=0.3e-3, input__g_m2n=0.3e-3, input__r_2n=1e-6, input__c_2n=40e-15)
    freq = np.logspace(6, 10, 41)
    s = 2j * math.pi * freq
    c_in = 150e-15 + 40e-15 + 200e-15 + 10e-15
    c_o1 = 60e-15 + 20e-15 + 5e-15 + 1e-21
    expected = -0.9 * -0.6e-3 / (s * s * c_in * c_o1 + s * c_in * 0.45e-3 + 0.45e-3 * 0.6e-3)
    np.testing.assert_allclose(channel.transimpedance(freq), expected, rtol=1e-6)

    # behind their switches M2n's gate lags in and the drains at o1 fade above 1/(R C)
    channel = _channel(input__g_m2=0.3e-3, input__g_m2n=0.3e-3, input__r_2n=3e3, input__c_2n=40e-15,
                       input__r_o1n=300.0, input__c_o1n=200e-15)
    g_2 = 0.3e-3 + 0.3e-3 / (1 + 3e3 * 40e-15 * s)
    y_in = (c_in - 40e-15) * s + 40e-15 * s / (1 + 3e3 * 40e-15 * s)
    y_o1 = c_o1 * s + 200e-15 * s / (1 + 300 * 200e-15 * s)
    expected = 0.9 * g_2 / (y_in * (0.45e-3 + y_o1) + 0.45e-3 * g_2)
    np.testing.assert_allclose(channel.transimpedance(freq), expected, rtol=1e-6)


def test_switched_admittance_against_the_hidden_nodes():
    # M2n's gate and the drains behind o1's switches as nodes of their own, then eliminated
    g_m, r_2n, c_2n, r_o1n, c_o1n = 0.6e-3, 3e3, 25e-15, 300.0, 200e-15
    nodes = ("in", "o1", "vb11", "gate", "drain")
    for point in 2j * math.pi * np.array([1e6, 5e8, 3e9]):
        y = np.zeros((5, 5), dtype=complex)

        def stamp(first, second, value):
            i, j = nodes.index(first), nodes.index(second)
            y[i, i] += value
            y[j, j] += value
            y[i, j] -= value
            y[j, i] -= value

        stamp("in", "gate", 1 / r_2n)
        y[3, 3] += c_2n * point
        stamp("o1", "drain", 1 / r_o1n)
        y[4, 4] += c_o1n * point
        y[2, 2] += 1.0
        # M2n's drain current leaves o1 by g_m times its gate
        y[nodes.index("o1"), nodes.index("gate")] += g_m
        inner, outer = [3, 4], [0, 1, 2]
        reduced = (y[np.ix_(outer, outer)]
                   - y[np.ix_(outer, inner)] @ np.linalg.solve(y[np.ix_(inner, inner)], y[np.ix_(inner, outer)]))
        reduced[2, 2] -= 1.0
        entries = model.switched_admittance(np.array([point]), g_m, r_2n, c_2n, r_o1n, c_o1n)
        for (row, column), value in entries.items():
            assert value[0] == pytest.approx(reduced[nodes.index(row), nodes.index(column)], rel=1e-9, abs=1e-15)


def test_gate_network_lifts_the_response():
    # R_G above 1/g_m11 makes M11 look inductive, so the same stage peaks more with C_G than without
    flat = _channel().figures()["peak_db"]
    inductive = _channel(input__c_g_o1=20e-15, input__c_o1_g=20e-15, input__g_m10=1 / 20e3).figures()["peak_db"]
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
    assert channel.figures()["noise_na"] == pytest.approx(2e-12 * math.sqrt(149e6) * 1e9, rel=1e-3, abs=0)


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
    assert channel.output_noise(freq)[0] == pytest.approx(expected, rel=1e-9, abs=0)
    assert expected > 0


@pytest.mark.parametrize("change, message", [
    (lambda raw: raw["input"].pop("g_m11"), "lacks g_m11"),
    (lambda raw: raw["input"].update(g_m2="fast"), "not a number"),
    (lambda raw: raw["input"].update(g_m10=float("nan")), "not finite"),
    (lambda raw: raw["input"].update(g_m10=-1e-4), "must be positive"),
    (lambda raw: raw["input"].update(g_ds11=-1e-6), "must not be negative"),
    (lambda raw: raw["input"].update(g_o1=-1e-6), "must not be negative"),
    (lambda raw: raw["input"].update(g_m11b=1e-3, r_gb=0.0), "r_gb must be positive"),
    (lambda raw: raw["input"].update(g_m11n=1e-3, r_gn=0.0), "r_gn must be positive"),
    (lambda raw: raw["input"].update(c_gn=-1e-15), "must not be negative"),
    (lambda raw: raw["input"].update(g_m2n=0.6e-3, r_2n=0.0, c_2n=25e-15), "r_2n and c_2n must be positive"),
    (lambda raw: raw["input"].update(g_m2n=0.6e-3, r_2n=3e3, c_2n=0.0), "r_2n and c_2n must be positive"),
    (lambda raw: raw["input"].update(c_o1n=200e-15), "r_o1n must be positive"),
    (lambda raw: raw["input"].update(c_o1n=-1e-15), "must not be negative"),
    (lambda raw: raw["input"].update(c_gain=1.0), "unknown parameters"),
    (lambda raw: raw["postamp"].update(f_a=0.0), "must be positive"),
    (lambda raw: raw.pop("servo"), "lacks servo"),
    (lambda raw: raw["noise"].update(o1=[1e-24]), "two numbers"),
    (lambda raw: raw["noise"].update(o1=_flat(1e-24)[:-1]), "points against"),
    (lambda raw: raw["noise"].update(g=_flat(-1e-24)), "negative"),
    (lambda raw: raw["noise"].pop("postamp"), "lacks postamp"),
    (lambda raw: raw["noise"].pop("nb_g"), "lacks nb_g"),
    (lambda raw: raw["noise"].update(nb_vb11=_flat(0.0)[:-1]), "points against"),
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


def test_load_without_the_near_range(tmp_path):
    # the near range alone may be left out, where its operating point was lost
    path = tmp_path / "model.json"
    cases = {name: _case() for name in model.CASES if name != "near"}
    path.write_text(json.dumps({"corner": "tt", "cases": cases}))
    assert sorted(model.load(path)) == sorted(cases)
    del cases["lo"]
    path.write_text(json.dumps({"corner": "tt", "cases": cases}))
    with pytest.raises(model.ModelError, match="lacks the cases lo"):
        model.load(path)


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


def _held_stage(folder, stage, *shares, parked=(), switched=None):
    # port currents of an element-level stage, written as the input deck writes them
    freq = np.logspace(5, 10, 101)
    s = 2j * math.pi * freq
    y = {
        ("in", "in"): stage["g_in"] + stage["g_ds11"] + stage["c_in"] * s,
        ("in", "o1"): -(stage["g_m11"] + stage["g_ds11"]) - stage["c_in_o1"] * s,
        ("in", "g"): stage["g_m11"] - stage["c_in_g"] * s,
        ("in", "sink"): stage["g_m1"] + 0 * s,
        ("o1", "in"): stage["g_m2"] - stage["g_ds11"] - stage["c_o1_in"] * s,
        ("o1", "o1"): stage["g_o1"] + stage["g_m11"] + stage["g_ds11"] + stage["c_o1"] * s,
        ("o1", "g"): -stage["g_m11"] - stage["c_o1_g"] * s,
        ("g", "in"): -stage["c_g_in"] * s,
        ("g", "o1"): -stage["c_g_o1"] * s,
        ("g", "g"): stage["g_m10"] + stage["g_g"] + stage["c_g"] * s,
        ("g", "vb11"): -stage["g_m10"] - stage["c_g_vb11"] * s,
        ("vb11", "g"): -stage["g_m10"] - stage["c_vb11_g"] * s,
        ("vb11", "vb11"): stage["g_m10"] + stage["g_vb11"] + stage["c_vb11"] * s,
        ("sink", "sink"): stage["c_sink"] * s,
    }
    for share in shares:
        # each share with its gate solved by hand, the gate behind r_g to vb11
        g_m, r_g, c_g, c_gg, c_gd = share.values()
        a, b, c, e = 1 / r_g, c_g, c_gg, c_gd
        d = a + (b + c + e) * s
        gate = {"in": e * s / d, "o1": b * s / d, "vb11": a / d}
        for column, k in gate.items():
            y["in", column] = (y.get(("in", column), 0 * s) - g_m * ((column == "o1") - k)
                               + e * s * ((column == "in") - k))
            y["o1", column] = y.get(("o1", column), 0 * s) + (g_m + b * s) * ((column == "o1") - k)
            y["vb11", column] = y.get(("vb11", column), 0 * s) + a * ((column == "vb11") - k)
    for share, place in parked:
        # a parked gate puts C_gd on in and C_G on o1 towards where it rests
        _, _, c_g, _, c_gd = share.values()
        y["in", "in"] = y["in", "in"] + c_gd * s
        if place == "o1":
            y["in", "o1"] = y["in", "o1"] - c_gd * s
            y["o1", "in"] = y["o1", "in"] - c_gd * s
            y["o1", "o1"] = y["o1", "o1"] + c_gd * s
        else:
            y["o1", "o1"] = y["o1", "o1"] + c_g * s
    if switched:
        # M2n's gate follows in through its switch, o1's drains sit behind theirs
        gate = 1 / (1 + switched["r_2n"] * switched["c_2n"] * s)
        y["in", "in"] = y["in", "in"] + (1 - gate) / switched["r_2n"]
        y["o1", "in"] = y["o1", "in"] + switched["g_m2n"] * gate
        y["o1", "o1"] = y["o1", "o1"] + 1 / (switched["r_o1n"] + 1 / (switched["c_o1n"] * s))
    ports = ("in", "o1", "g", "vb11", "sink")
    for column in ports:
        vectors = {f"i(v{row})": -y.get((row, column), 0 * s) for row in ports}
        _write_complex(folder / f"y_{column}.txt", freq, vectors)


STAGE = {
    "g_m2": 0.61e-3, "g_m11": 0.43e-3, "g_ds11": 20e-6, "g_o1": 25e-6, "g_in": 1e-6, "g_m10": 0.27e-3,
    "g_g": 3e-6, "g_vb11": 0.66e-3, "g_m1": 0.17e-3, "c_in": 35e-15, "c_o1": 100e-15, "c_g": 57e-15,
    "c_vb11": 15e-12, "c_sink": 60e-15, "c_in_o1": 14e-15, "c_o1_in": 23e-15, "c_o1_g": 14e-15,
    "c_g_o1": 19e-15, "c_in_g": 6e-15, "c_g_in": 1e-15, "c_g_vb11": 9e-15, "c_vb11_g": 11e-15,
}


def test_input_stage_extraction_known_answer(tmp_path):
    _held_stage(tmp_path, STAGE)
    extracted = model_bench.input_stage(tmp_path)
    for name, value in STAGE.items():
        assert extracted[name] == pytest.approx(value, rel=1e-6, abs=0), name
    assert extracted["g_m11b"] == 0


LOW_SHARE = {"g_m11b": 1.1e-3, "r_gb": 1.5e3, "c_gb": 50e-15, "c_gbg": 30e-15, "c_gbd": 4e-15}
NEAR_SHARE = {"g_m11n": 3.1e-3, "r_gn": 0.6e3, "c_gn": 140e-15, "c_gng": 90e-15, "c_gnd": 13e-15}


def test_share_extraction_known_answer(tmp_path):
    high, low = tmp_path / "hi", tmp_path / "lo"
    high.mkdir()
    low.mkdir()
    _held_stage(high, STAGE, parked=[(LOW_SHARE, "o1")])
    _held_stage(low, STAGE, LOW_SHARE)
    found = model_bench.share_parameters(low, high)
    for name, value in LOW_SHARE.items():
        assert found[name] == pytest.approx(value, rel=1e-3, abs=0), name
    stage = model_bench.input_stage(low, found)
    for name, value in STAGE.items():
        assert stage[name] == pytest.approx(value, rel=1e-3, abs=0), name
    assert stage["g_m11n"] == 0


def test_near_share_extraction_known_answer(tmp_path):
    # the near share is read against the low range, whose share stays on beside it
    low, near = tmp_path / "lo", tmp_path / "near"
    low.mkdir()
    near.mkdir()
    _held_stage(low, STAGE, LOW_SHARE, parked=[(NEAR_SHARE, "vdd")])
    _held_stage(near, STAGE, LOW_SHARE, NEAR_SHARE)
    found = model_bench.share_parameters(near, low, "near")
    assert sorted(found) == sorted(NEAR_SHARE)
    for name, value in NEAR_SHARE.items():
        assert found[name] == pytest.approx(value, rel=1e-3, abs=0), name
    stage = model_bench.input_stage(near, {**LOW_SHARE, **found})
    # the shares leave residues near a nS beside their mS
    for name, value in {**STAGE, **LOW_SHARE}.items():
        assert stage[name] == pytest.approx(value, rel=1e-3, abs=1e-8 if name.startswith("g_") else 0), name


SWITCHED = {"g_m2n": 0.65e-3, "r_2n": 3.6e3, "c_2n": 25e-15, "r_o1n": 300.0, "c_o1n": 190e-15}


def test_switched_extraction_known_answer(tmp_path):
    # M2n and o1's switched drains are read against the low range with the near share out
    low, near = tmp_path / "lo", tmp_path / "near"
    low.mkdir()
    near.mkdir()
    _held_stage(low, STAGE, LOW_SHARE, parked=[(NEAR_SHARE, "vdd")])
    _held_stage(near, STAGE, LOW_SHARE, NEAR_SHARE, switched=SWITCHED)
    share = model_bench.share_parameters(near, low, "near")
    found = model_bench.switched_parameters(near, low, share)
    assert sorted(found) == sorted(SWITCHED)
    assert found["g_m2n"] == pytest.approx(SWITCHED["g_m2n"], rel=1e-6, abs=0)
    # the time constants are read on a grid of about 1 % steps
    for name in ("r_2n", "c_2n", "r_o1n", "c_o1n"):
        assert found[name] == pytest.approx(SWITCHED[name], rel=0.02, abs=0), name
    stage = model_bench.input_stage(near, {**LOW_SHARE, **share, **found})
    for name in ("g_m2", "c_in", "c_o1", "c_o1_in", "g_o1"):
        assert stage[name] == pytest.approx(STAGE[name], rel=0.01, abs=1e-7 if name.startswith("g_") else 0), name


def test_switched_extraction_without_m2n_fails(tmp_path):
    low, near = tmp_path / "lo", tmp_path / "near"
    low.mkdir()
    near.mkdir()
    _held_stage(low, STAGE, LOW_SHARE, parked=[(NEAR_SHARE, "vdd")])
    _held_stage(near, STAGE, LOW_SHARE, NEAR_SHARE)
    share = model_bench.share_parameters(near, low, "near")
    with pytest.raises(model_bench.BenchError, match="no M2n"):
        model_bench.switched_parameters(near, low, share)
    # M2n with no pole on its gate
    _held_stage(near, STAGE, LOW_SHARE, NEAR_SHARE, switched={**SWITCHED, "r_2n": 1e-6})
    with pytest.raises(model_bench.BenchError, match="no gate pole"):
        model_bench.switched_parameters(near, low, share)


def test_line_sources_drive_the_servo_line():
    near = model_bench.line_sources(model_bench.CASES["near"], "input").splitlines()
    assert near == ["vsink sinkb 0 dc {v_sinkb} ac 0", "vjoin_sinkn sinkn sinkb dc 0",
                    "vrest_sink sink 0 dc {v_sink}"]
    high = model_bench.line_sources(model_bench.CASES["hi"], "servo").splitlines()
    assert high == ["vrest_sinkb sinkb 0 dc {v_sinkb}", "vrest_sinkn sinkn 0 dc {v_sinkn}"]
    low = model_bench.line_sources(model_bench.CASES["lo"], "input").splitlines()
    assert low[0] == "vsink sinkb 0 dc {v_sinkb} ac 0" and len(low) == 3


def test_servo_lines_follow_the_steering():
    assert model_bench.servo_lines(model_bench.CASES["hi"]) == ("sink",)
    assert model_bench.servo_lines(model_bench.CASES["lo"]) == ("sinkb",)
    assert model_bench.servo_lines(model_bench.CASES["near"]) == ("sinkb", "sinkn")
    assert model_bench.servo_lines({"rng": 0, "nr": 1}) == ("sinkb", "sinkn")


def test_share_admittance_against_the_gate_node():
    # the gate as a fourth node, stamped element by element and then eliminated
    g_m, r_g, c_g, c_gg, c_gd = 3e-3, 600.0, 120e-15, 40e-15, 13e-15
    s = 2j * math.pi * np.array([1e6, 3e8, 2e9])
    nodes = ("in", "o1", "vb11", "gate")
    for point in s:
        y = np.zeros((4, 4), dtype=complex)

        def stamp(first, second, value):
            i, j = nodes.index(first), nodes.index(second)
            y[i, i] += value
            y[j, j] += value
            y[i, j] -= value
            y[j, i] -= value

        stamp("gate", "vb11", 1 / r_g)
        stamp("gate", "o1", c_g * point)
        stamp("gate", "in", c_gd * point)
        y[3, 3] += c_gg * point
        # the channel carries g_m (v_o1 - v_gate) from o1 into in
        for row, sign in (("o1", 1), ("in", -1)):
            y[nodes.index(row), nodes.index("o1")] += sign * g_m
            y[nodes.index(row), nodes.index("gate")] -= sign * g_m
        reduced = y[:3, :3] - np.outer(y[:3, 3], y[3, :3]) / y[3, 3]
        entries = model.share_admittance(np.array([point]), g_m, r_g, c_g, c_gg, c_gd)
        for (row, column), value in entries.items():
            assert value[0] == pytest.approx(reduced[nodes.index(row), nodes.index(column)], rel=1e-9, abs=1e-15)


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
    assert model_bench.spice_number("200f") == pytest.approx(200e-15, rel=1e-9, abs=0)
    assert model_bench.spice_number("100meg") == pytest.approx(1e8, rel=1e-9, abs=0)
    assert model_bench.spice_number("10K") == pytest.approx(1e4, rel=1e-9, abs=0)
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


def _write_real(path, freq, vectors):
    rows = ["frequency " + " ".join(vectors)]
    for k, f in enumerate(freq):
        rows.append(f"{f:.12e} " + " ".join(f"{v[k]:.12e}" for v in vectors.values()))
    path.write_text("\n".join(rows) + "\n")


def test_postamp_extraction_known_answer(tmp_path):
    a0, f_a, g_out, c_out, c_load, c_o1 = -0.88, 7e9, 0.93e-3, 42e-15, 100e-15, 27e-15
    freq = np.logspace(5, 10, 101)
    s = 2j * math.pi * freq
    gain = a0 / (1 + s / (2 * math.pi * f_a)) * g_out / (g_out + (c_out + c_load) * s)
    _write_complex(tmp_path / "gain.txt", freq, {"v(out)": gain, "i(vo1)": -c_o1 * s})
    _write_complex(tmp_path / "output.txt", freq, {"v(out)": 1 / (g_out + (c_out + c_load) * s)})
    found = model_bench.postamp(tmp_path, c_load)
    expected = {"a0": a0, "f_a": f_a, "g_out": g_out, "c_out": c_out, "c_o1": c_o1}
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=1e-3, abs=0), name


def test_postamp_without_room_for_node_a_fails(tmp_path):
    # a follower pole alone leaves node a nothing, which must not become an infinite f_a
    freq = np.logspace(5, 10, 101)
    s = 2j * math.pi * freq
    gain = -0.88 * 0.93e-3 / (0.93e-3 + 142e-15 * s)
    _write_complex(tmp_path / "gain.txt", freq, {"v(out)": gain, "i(vo1)": -27e-15 * s})
    _write_complex(tmp_path / "output.txt", freq, {"v(out)": 1 / (0.93e-3 + 142e-15 * s)})
    with pytest.raises(model_bench.BenchError, match="no pole for node a"):
        model_bench.postamp(tmp_path, 100e-15)


def test_servo_extraction_known_answer(tmp_path):
    g_s, f_s, g_sink, c_i, r_in, c_in = 4.2e-6, 4e6, 1e-8, 4.95e-12, 2e5, 33e-15
    freq = np.logspace(3, 10, 141)
    s = 2j * math.pi * freq
    transfer = g_s / (1 + s / (2 * math.pi * f_s))
    load = c_in * s / (1 + r_in * c_in * s)
    _write_complex(tmp_path / "y_inn.txt", freq, {"i(vsink)": -transfer, "i(vinn)": -load})
    _write_complex(tmp_path / "y_sink.txt", freq, {"i(vsink)": -(g_sink + c_i * s), "i(vinn)": 0 * s})
    found = model_bench.servo(tmp_path)
    expected = {"g_s": g_s, "f_s": f_s, "g_sink": g_sink, "c_i": c_i, "r_in": r_in, "c_in": c_in}
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=1e-3, abs=0), name


def test_noise_separates_devices_between_ports(tmp_path):
    freq = np.logspace(5, 10, 101)
    one = np.ones_like(freq)
    parts = {"in": 1e-24, "o1": 4e-24, "m11": 2e-24, "g": 3e-24, "m10": 5e-24, "vb11": 7e-24}
    spectra = {
        "n_in.txt": parts["in"] + parts["m11"], "n_o1.txt": parts["o1"] + parts["m11"],
        "n_sum.txt": parts["in"] + parts["o1"], "n_g.txt": parts["g"] + parts["m10"],
        "n_vb11.txt": parts["vb11"] + parts["m10"], "n_gate.txt": parts["g"] + parts["vb11"],
        "n_sink.txt": 6e-30, "n_inn.txt": 8e-26, "n_out.txt": 9e-16, "n_nb.txt": 4e-26,
    }
    for name, power in spectra.items():
        _write_real(tmp_path / name, freq, {"onoise_spectrum": np.sqrt(power) * one})
    # port currents per volt at nb, as the input deck writes them: currents into the sources
    columns = {"i(vin)": 1e-6, "i(vo1)": 0.0, "i(vg)": -0.2e-3, "i(vvb11)": -1.3e-3, "i(vsink)": 0.0,
               "i(vnb)": -(2.5e-6 + 1j * 1e-7)}
    _write_complex(tmp_path / "y_nb.txt", freq, {name: value * one for name, value in columns.items()})
    found = model_bench.noise(tmp_path, tmp_path, tmp_path)
    for name, value in parts.items():
        np.testing.assert_allclose(found[name], value, rtol=1e-9, err_msg=name)
    np.testing.assert_allclose(found["postamp"], 9e-16, rtol=1e-9)

    # the nb line's short-circuit current through its own admittance gives its voltage
    np.testing.assert_allclose(found["nb"], 4e-26 / abs(2.5e-6 + 1j * 1e-7) ** 2, rtol=1e-9)
    np.testing.assert_allclose(found["nb_g"], 0.2e-3, rtol=1e-9)
    np.testing.assert_allclose(found["nb_vb11"], 1.3e-3, rtol=1e-9)
    np.testing.assert_allclose(found["nb_in"], -1e-6, rtol=1e-9)

    # a sum larger than both ports together means the ports correlate the other way
    _write_real(tmp_path / "n_sum.txt", freq, {"onoise_spectrum": np.sqrt(20e-24) * one})
    with pytest.raises(model_bench.BenchError, match="wrong sign for M11"):
        model_bench.noise(tmp_path, tmp_path, tmp_path)


def _held(tmp_path, vin=9.14e-9, vo1=0.0, vg=0.0, vvb11=0.0, line=0.0, vnb=0.0, sink=0.0, out=1.4346):
    (tmp_path / "input").mkdir(exist_ok=True)
    (tmp_path / "postamp").mkdir(exist_ok=True)
    (tmp_path / "servo").mkdir(exist_ok=True)
    (tmp_path / "input" / "held.txt").write_text(
        f"i(vin) = {vin}\ni(vo1) = {vo1}\ni(vg) = {vg}\ni(vvb11) = {vvb11}\ni(vsink) = {line}\ni(vnb) = {vnb}\n")
    (tmp_path / "postamp" / "held.txt").write_text(f"v(out) = {out}\n")
    (tmp_path / "servo" / "held.txt").write_text(f"i(vsink) = {sink}\n")
    return {name: tmp_path / name for name in ("input", "postamp", "servo")}


def test_held_operating_point_is_checked(tmp_path):
    op = {"v(in)": 0.914, "v(out)": 1.4346}
    model_bench._check_held(_held(tmp_path), op, 0.0, 100e6)
    model_bench._check_held(_held(tmp_path, vin=9.14e-9 - 20e-6), op, 20e-6, 100e6)
    for change, message in ((dict(vo1=2e-6), "at o1"), (dict(vvb11=-1e-6), "at vb11"),
                            (dict(line=0.5e-6), "at the servo's line"), (dict(vnb=0.2e-6), "at nb"),
                            (dict(vin=9.14e-9 + 20e-6), "at in"), (dict(sink=1e-6), "servo draws"),
                            (dict(out=1.40), "post-amplifier gives")):
        with pytest.raises(model_bench.BenchError, match=message):
            model_bench._check_held(_held(tmp_path, **change), op, 20e-6 if "vin" in change else 0.0, 100e6)


class _Stub:
    def __init__(self, bandwidth):
        self.bandwidth = bandwidth

    def figures(self):
        return {"bw_mhz": self.bandwidth, "gain_dbohm": 65.0, "peak_db": 0.5, "noise_na": 110.0}

    def ambient_shift(self):
        return 2e-4


TRANSISTORS = {"bw_hi_mhz": 400.0, "bw_lo_mhz": 600.0, "bw_near_mhz": 800.0, "zt_hi_dbohm": 65.0,
               "zt_lo_dbohm": 54.0, "zt_near_dbohm": 42.0, "peak_hi_db": 0.4, "peak_lo_db": 0.0,
               "peak_near_db": 0.0, "in_hi_narms": 115.0, "shift_hi_mv": 0.2, "shift_lo_mv": 0.2}


@pytest.fixture
def fixed_snr(monkeypatch):
    monkeypatch.setattr(model_bench.snr, "snr_db", lambda channel, seed: type(
        "Result", (), {"snr_db": 25.0, "peak": 4e-3, "rms": 2.3e-4, "rms_analytic": 2.3e-4})())
    monkeypatch.setattr(model_bench.snr, "snr_full_db", lambda channel: type(
        "Result", (), {"snr_db": 17.0})())


def test_compare_takes_the_high_range(fixed_snr):
    channels = {"hi": _Stub(440.0), "lo": _Stub(500.0), "near": _Stub(800.0), "hi_amb20": None}
    figures = dict(model_bench.compare(channels, TRANSISTORS))
    assert figures["bw_err_pct"] == pytest.approx(10.0, rel=1e-9, abs=0)
    channels = {"hi": _Stub(360.0), "lo": _Stub(700.0), "near": _Stub(800.0), "hi_amb20": None}
    figures = dict(model_bench.compare(channels, TRANSISTORS))
    assert figures["bw_err_pct"] == pytest.approx(-10.0, rel=1e-9, abs=0)


def test_compare_takes_the_near_range(fixed_snr):
    channels = {"hi": _Stub(400.0), "lo": _Stub(600.0), "near": _Stub(1000.0), "hi_amb20": None}
    figures = dict(model_bench.compare(channels, TRANSISTORS))
    assert figures["bw_near_err_pct"] == pytest.approx(25.0, rel=1e-9, abs=0)
    assert figures["bw_err_pct"] == pytest.approx(0.0, rel=0, abs=1e-9)
    assert figures["bw_near_mhz"] == 1000.0
    assert figures["bw_near_transistors_mhz"] == 800.0
    assert figures["gain_near_transistors_dbohm"] == 42.0
    channels["near"] = _Stub(600.0)
    figures = dict(model_bench.compare(channels, TRANSISTORS))
    assert figures["bw_near_err_pct"] == pytest.approx(-25.0, rel=1e-9, abs=0)


def test_compare_without_the_near_range(fixed_snr):
    channels = {"hi": _Stub(440.0), "lo": _Stub(600.0), "hi_amb20": None}
    figures = dict(model_bench.compare(channels, TRANSISTORS))
    assert figures["bw_err_pct"] == pytest.approx(10.0, rel=1e-9, abs=0)
    assert not any("near" in name for name in figures)


def test_m10_noise_enters_between_vb11_and_g():
    # with in held by a large g_m2, M10's noise reaches out as a0/g_m10 whatever vb11's load;
    # noise injected at vb11 alone would see 1/g_vb11 as well
    raw = _case(input__g_m2=1e3, input__g_vb11=1 / 5e3, input__c_vb11=1e-30, input__g_m10=1 / 20e3)
    for name in model.NOISE_SOURCES:
        raw["noise"][name] = _flat(0.0)
    raw["noise"]["m10"] = _flat(1e-24)
    channel = model.channel_from_raw("hi", raw)
    assert channel.output_noise(np.array([1e6]))[0] == pytest.approx((0.9 * 20e3) ** 2 * 1e-24, rel=1e-3, abs=0)


@pytest.mark.parametrize("vb11_gain, expected", [(0.0, 25e3), (0.2e-3, 30e3), (-0.2e-3, 20e3)])
def test_nb_line_reaches_g_and_vb11_together(vb11_gain, expected):
    # in held by a large g_m2; nb draws 0.2 mS per volt from g and vb11_gain from vb11, which
    # sit behind M10's 20k and vb11's 5k: alone g sees 25k, drawn alike 30k, drawn opposite 20k
    raw = _case(input__g_m2=1e3, input__g_vb11=1 / 5e3, input__c_vb11=1e-30, input__g_m10=1 / 20e3)
    for name in model.NOISE_SOURCES:
        raw["noise"][name] = _flat(0.0)
    raw["noise"]["nb"] = _flat(1e-16)
    raw["noise"]["nb_g"] = _flat(0.2e-3)
    raw["noise"]["nb_vb11"] = _flat(vb11_gain)
    channel = model.channel_from_raw("hi", raw)
    density = channel.output_noise(np.array([1e6]))[0]
    assert density == pytest.approx((0.9 * expected * 0.2e-3) ** 2 * 1e-16, rel=1e-3, abs=0)


def test_postamp_poles():
    # node a's pole and the follower's pole into its load, each at its own frequency
    postamp = model.PostAmp(a0=-0.9, f_a=5e9, g_out=1e-3, c_out=59.15e-15, c_o1=20e-15)
    follower_hz = 1e-3 / (2 * math.pi * 159.15e-15)
    s = 2j * math.pi * np.array([1e3, 5e9, follower_hz])
    gain = postamp.gain(s, 100e-15)
    assert gain[0] == pytest.approx(-0.9, rel=1e-5, abs=0)
    expected = -0.9 / (1 + 1j) / (1 + 1j * 5e9 / follower_hz)
    assert gain[1] == pytest.approx(expected, rel=1e-6, abs=0)
    expected = -0.9 / (1 + 1j * follower_hz / 5e9) / (1 + 1j)
    assert gain[2] == pytest.approx(expected, rel=1e-6, abs=0)


# known answers from hand stamps and physics

def _alone(name, density, **changes):
    raw = _case(**changes)
    for source in model.NOISE_SOURCES:
        raw["noise"][source] = _flat(0.0)
    raw["noise"][name] = _flat(density)
    return model.channel_from_raw("hi", raw)


def _out_per_current(channel, freq, injected):
    # out for unit currents injected at nodes, from the nodal equations solved point by point
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    y = channel.admittance(s)
    current = np.zeros(len(model.NODES), dtype=complex)
    for node, value in injected.items():
        current[model.NODES.index(node)] = value
    o1 = np.array([np.linalg.solve(matrix, current)[model.NODES.index("o1")] for matrix in y])

    # the post-amplifier of _case is a flat -0.9
    return -0.9 * o1


def test_admittance_at_dc_from_element_stamps():
    values = {"g_m2": 0.6e-3, "g_m11": 0.45e-3, "g_ds11": 30e-6, "g_o1": 25e-6, "g_in": 2e-6,
              "g_m10": 0.27e-3, "g_g": 3e-6, "g_vb11": 0.66e-3, "g_m1": 0.17e-3}
    channel = _channel(**{f"input__{name}": value for name, value in values.items()},
                       servo__g_s=4e-6, servo__g_sink=1e-8, bench__r_pd=1e6)
    nodes = model.NODES
    expected = np.zeros((5, 5))

    def conductance(first, second, value):
        for node in (first, second):
            if node is not None:
                expected[nodes.index(node), nodes.index(node)] += value
        if first is not None and second is not None:
            expected[nodes.index(first), nodes.index(second)] -= value
            expected[nodes.index(second), nodes.index(first)] -= value

    def transconductance(leaving, entering, control, value):
        for node, sign in ((leaving, 1), (entering, -1)):
            if node is not None:
                expected[nodes.index(node), nodes.index(control)] += sign * value

    conductance("in", None, values["g_in"] + 1 / 1e6)
    conductance("o1", None, values["g_o1"])
    conductance("g", None, values["g_g"])
    conductance("vb11", None, values["g_vb11"])
    conductance("sink", None, 1e-8)
    conductance("in", "o1", values["g_ds11"])
    conductance("g", "vb11", values["g_m10"])
    # M11's g_m (v_g - v_o1) from its drain at in to its source at o1
    transconductance("in", "o1", "g", values["g_m11"])
    transconductance("o1", "in", "o1", values["g_m11"])
    transconductance("o1", None, "in", values["g_m2"])
    transconductance("in", None, "sink", values["g_m1"])
    transconductance("sink", None, "o1", 4e-6)

    y = channel.admittance(np.array([0j]))[0]
    np.testing.assert_allclose(y.real, expected, rtol=1e-12, atol=1e-18)
    np.testing.assert_allclose(y.imag, 0, atol=1e-18)


def test_routes_add_to_their_nodes():
    routes = {"in": 11e-15, "o1": 7e-15, "sink": 90e-15, "vb11": 3e-12}
    s = 2j * math.pi * np.array([1e6, 1e9])
    bare = _channel(**{f"bench__c_route_{node}": 0.0 for node in routes}).admittance(s)
    routed = _channel(**{f"bench__c_route_{node}": value for node, value in routes.items()}).admittance(s)
    expected = np.zeros_like(bare)
    for node, value in routes.items():
        expected[:, model.NODES.index(node), model.NODES.index(node)] = value * s
    np.testing.assert_allclose(routed - bare, expected, rtol=1e-12, atol=1e-18)


def test_r_g_is_m10_beside_the_gate_conductance():
    # 20k of M10 against 20k from g to ground
    stage = _channel(input__g_m10=1 / 20e3, input__g_g=1 / 20e3, input__c_g_o1=20e-15).input
    assert stage.r_g == pytest.approx(10e3, rel=1e-12, abs=0)
    high = abs(stage.active_inductor(np.array([2j * math.pi * 1e15]))[0])
    assert high == pytest.approx(10e3, rel=1e-3, abs=0)


def test_servo_input_is_a_series_rc():
    r_in, c_in = 2e5, 33e-15
    servo = _channel(servo__r_in=r_in, servo__c_in=c_in).servo
    corner = 1 / (2 * math.pi * r_in * c_in)
    s = 2j * math.pi * np.array([corner / 1e4, corner, corner * 1e4])
    np.testing.assert_allclose(servo.load(s), 1 / (r_in + 1 / (c_in * s)), rtol=1e-12)
    assert servo.load(s[:1])[0] == pytest.approx(c_in * s[0], rel=1e-3)
    assert servo.load(s[2:])[0] == pytest.approx(1 / r_in, rel=1e-3)


def test_m11_noise_from_the_nodal_equations():
    # the channel's noise leaves o1 and enters in.  With in purely capacitive the transfers from
    # in and from o1 are in quadrature and a sum reads like a difference, so in gets a conductance.
    channel = _alone("m11", 1e-24, input__g_in=50e-6, input__g_ds11=20e-6)
    freq = np.array([1e7, 1e8, 3e8, 1e9])
    transfer = _out_per_current(channel, freq, {"in": 1, "o1": -1})
    np.testing.assert_allclose(channel.output_noise(freq), np.abs(transfer) ** 2 * 1e-24, rtol=1e-9)


def test_photodiode_resistor_noise_is_thermal():
    channel = _alone("in", 0.0, bench__r_pd=1e6, bench__temp=27.0)
    freq = np.array([1e6, 1e7, 1e8])
    np.testing.assert_allclose(channel.input_noise(freq), 4 * 1.380649e-23 * 300.15 / 1e6, rtol=1e-6)


def test_postamp_noise_reaches_out_as_itself():
    channel = _alone("postamp", 1e-16)
    np.testing.assert_allclose(channel.output_noise(np.array([1e6, 1e8, 1e9])), 1e-16, rtol=1e-6)


def test_shot_noise_of_the_ambient_current():
    channel = _channel(bench__ambient=20e-6)
    assert channel.shot_noise() == pytest.approx(2 * 1.602176634e-19 * 20e-6, rel=1e-12, abs=0)


def test_power_law_density_between_grid_points():
    raw = _case()
    raw["noise"]["postamp"] = (1e-10 / FREQ).tolist()
    raw["noise"]["m11"] = (1e-40 * FREQ ** 2).tolist()
    noise = model.channel_from_raw("hi", raw).noise
    freq = np.array([1.7e5, 2.3e6, 4.1e7, 6.5e9])
    np.testing.assert_allclose(noise.at("postamp", freq), 1e-10 / freq, rtol=1e-9)
    np.testing.assert_allclose(noise.at("m11", freq), 1e-40 * freq ** 2, rtol=1e-9)


def test_share_extraction_keeps_g_m_apart_from_g_ds(tmp_path):
    # a share's own g_ds between in and o1 stamped like M11's: its C_G, R_G and gate load
    # come out as without it, and the drain entry carries g_m + g_ds
    high, low = tmp_path / "hi", tmp_path / "lo"
    high.mkdir()
    low.mkdir()
    g_ds = 0.2e-3
    _held_stage(high, STAGE, parked=[(LOW_SHARE, "o1")])
    _held_stage(low, {**STAGE, "g_ds11": STAGE["g_ds11"] + g_ds}, LOW_SHARE)
    found = model_bench.share_parameters(low, high)
    assert found["g_m11b"] == pytest.approx(LOW_SHARE["g_m11b"] + g_ds, rel=1e-3, abs=0)
    for name in ("r_gb", "c_gb", "c_gbg", "c_gbd"):
        assert found[name] == pytest.approx(LOW_SHARE[name], rel=1e-3, abs=0), name
