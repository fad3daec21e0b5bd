import json
import math

import numpy as np
import pytest

from agor import pulsetrain
from test_snr import Channel

STEP = 1e-9


def window_record():
    record = np.zeros(1000)
    record[120] = 5.0
    record[110] = 2.0
    record[99] = 8.0
    record[303] = 1.0
    record[321] = 9.0
    record[501] = -4.0
    return record


# pulse heights

def test_pulse_heights_of_known_record():
    heights = pulsetrain.pulse_heights(window_record(), STEP, [100e-9, 300e-9, 500e-9], 20e-9)
    assert heights.tolist() == [5.0, 1.0, 0.0]


def test_pulse_heights_along_negative_polarity():
    heights = pulsetrain.pulse_heights(-window_record(), STEP, [100e-9, 300e-9, 500e-9], 20e-9, -1)
    assert heights.tolist() == [5.0, 1.0, 0.0]
    heights = pulsetrain.pulse_heights(window_record(), STEP, [100e-9, 300e-9, 500e-9], 20e-9, -1)
    assert heights.tolist() == [0.0, 0.0, 4.0]


def test_pulse_heights_start_between_samples():
    heights = pulsetrain.pulse_heights(window_record(), STEP, [100.4e-9, 300.5e-9], 19.6e-9)
    assert heights.tolist() == [5.0, 1.0]
    heights = pulsetrain.pulse_heights(window_record(), STEP, [110.2e-9], 9.5e-9)
    assert heights.tolist() == [0.0]


@pytest.mark.parametrize("record, starts, window, polarity, match", [
    (np.where(np.arange(1000) == 7, np.nan, 0.0), [100e-9], 20e-9, 1, "NaN"),
    (np.zeros(1000, dtype=complex), [100e-9], 20e-9, 1, "real"),
    (np.zeros(1000), [990e-9], 20e-9, 1, "outside"),
    (np.zeros(1000), [-5e-9], 20e-9, 1, "outside"),
    (np.zeros(1000), [300e-9, 100e-9], 20e-9, 1, "order"),
    (np.zeros(1000), [100e-9, 110e-9], 20e-9, 1, "closer"),
    (np.zeros(1000), [100e-9], 0.5e-9, 1, "fewer than two"),
    (np.zeros(1000), [100e-9], -20e-9, 1, "positive"),
    (np.zeros(1000), [100e-9], 20e-9, 0, "polarity"),
    (np.zeros(1000), [], 20e-9, 1, "starts"),
    (np.zeros(1000), [np.nan], 20e-9, 1, "NaN"),
])
def test_pulse_heights_reject_garbled_input(record, starts, window, polarity, match):
    with pytest.raises(ValueError, match=match):
        pulsetrain.pulse_heights(record, STEP, starts, window, polarity)


# one case

def small_run(channel, overload=20e-6, seed=1):
    return pulsetrain.run_case(channel, overload, seed=seed, pulses=200, levels=4, count=2**19)


def test_train_through_a_single_pole():
    train = small_run(Channel())
    assert len(train.levels) == 4
    assert train.floor == pytest.approx(train.rms / train.gain, rel=1e-12)
    assert train.levels[0].amplitude == pytest.approx(train.floor, rel=1e-12)
    assert train.levels[-1].amplitude == pytest.approx(20e-6, rel=1e-12)
    assert train.levels[0].snr_db == pytest.approx(0.0, abs=1e-9)
    assert train.levels[-1].snr_db == pytest.approx(20 * math.log10(20e-6 / train.floor), abs=1e-9)

    # noiseless heights scale with the amplitude, less the train's mean that the filter removes
    for level in train.levels:
        assert level.noiseless == pytest.approx(level.amplitude * train.gain, rel=0.03)

    # at the top the peak's place is fixed, so its spread is the rms of the noise
    top = train.levels[-1]
    assert top.mean == pytest.approx(top.noiseless, abs=4 * top.deviation / math.sqrt(50))
    assert top.deviation == pytest.approx(train.rms, rel=0.3)
    assert train.levels[0].mean > train.levels[0].noiseless


def test_train_repeats_with_its_seed():
    first, again = small_run(Channel(), seed=3), small_run(Channel(), seed=3)
    assert first == again


def test_train_below_the_floor_raises():
    with pytest.raises(ValueError, match="floor"):
        small_run(Channel(white=1e-12), overload=1e-6)


# the command

def fake_load(path):
    if "broken" in str(path):
        raise ValueError("bench.ambient is not a number: 'x'")
    return {case: Channel(name=case, ambient_a=20e-6 if case == "hi_amb20" else 0.0)
            for case in ("hi", "lo", "hi_amb20")}


COMPARATOR = {"f_c": 2.5e8, "f_p": 5e8, "tau_b": 2e-6, "v_th": 3e-3, "v_hys": 1.5e-3, "t_d": 1e-9, "e_n": 0.0}


def write_params(folder, name, corner, comparator=COMPARATOR):
    path = folder / f"{name}.json"
    raw = {} if corner is None else {"corner": corner}
    if comparator is not None:
        raw["comparator"] = comparator
    path.write_text(json.dumps(raw))
    return path


@pytest.fixture
def small_cases(monkeypatch):
    real = pulsetrain.run_case
    monkeypatch.setattr(pulsetrain, "run_case",
                        lambda channel, overload: real(channel, overload, pulses=200, levels=4, count=2**19))
    walk = pulsetrain.run_walk
    monkeypatch.setattr(pulsetrain, "run_walk",
                        lambda channel, comparator: walk(channel, comparator, pulses=10, count=2**20))


def test_command_writes_the_tables(tmp_path, small_cases):
    params = write_params(tmp_path, "tt", "tt")
    output = tmp_path / "pulse_train.rst"
    argv = ["--params", str(params), "--overload-lo", "60", "--output", str(output)]
    assert pulsetrain.main(argv, load=fake_load) == 0
    text = output.read_text()
    assert f"python3 -m agor.pulsetrain --params {params} --overload-lo 60 --output {output}" in text
    assert "60 uA in the low range" in text and "20 uA in the high range" in text
    assert "no overload behaviour" in text
    assert "None of the 4 runs failed." in text
    assert text.count("   * - amplitude (uA)") == 4
    assert "after the correction by time over threshold" in text


def test_command_records_failures(tmp_path, small_cases):
    good = write_params(tmp_path, "tt", "tt")
    nameless = write_params(tmp_path, "nameless", None)
    broken = write_params(tmp_path, "broken", "ss_hot")
    missing = tmp_path / "missing.json"
    output = tmp_path / "pulse_train.rst"
    argv = ["--output", str(output)]
    for path in (good, nameless, broken, missing):
        argv += ["--params", str(path)]
    assert pulsetrain.main(argv, load=fake_load) == 1
    text = output.read_text()
    assert "3 of 7 runs failed" in text
    assert "names no corner" in text and "is not a number" in text and "cannot read" in text


def test_command_records_a_missing_comparator(tmp_path, small_cases):
    params = write_params(tmp_path, "tt", "tt", comparator=None)
    output = tmp_path / "pulse_train.rst"
    assert pulsetrain.main(["--params", str(params), "--output", str(output)], load=fake_load) == 1
    text = output.read_text()
    assert "walk at tt" in text and "has no comparator parameters" in text
    assert "1 of 4 runs failed" in text


def test_command_rejects_a_negative_overload(tmp_path):
    with pytest.raises(SystemExit):
        pulsetrain.main(["--params", "x.json", "--overload-hi", "-5", "--output", str(tmp_path / "out.rst")],
                        load=fake_load)
