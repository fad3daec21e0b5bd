import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import fields
from pathlib import Path

import numpy as np

from agor import measure, model, post, snr, timing
from agor.post import read_wrdata

# one case a set of block runs at one operating point
CASES = {
    "hi": {"rng": 0, "nr": 0, "ambient": 0.0},
    "lo": {"rng": 1, "nr": 0, "ambient": 0.0},
    "near": {"rng": 1, "nr": 1, "ambient": 0.0},
    "hi_amb20": {"rng": 0, "nr": 0, "ambient": 20e-6},
}
TRANSISTOR_DECKS = ("ac", "noise", "ambient")

CONDUCTANCE_HZ = 1e6
CAPACITANCE_HZ = 500e6
# the shunt reference reaches its full g_m above its divider's corner near 0.7 MHz
VB11_HZ = 10e6
# the servo's input resistor and the pair's gate behind it, below their corner
SERVO_INPUT_HZ = 10e6
POLE_HZ = 1e9
SERVO_LOW_HZ = 1e3
SERVO_POLE_HZ = 1e5
SNR_SEED = 1
HELD_TOLERANCE_A = 0.1e-6
# node a's pole must show at least this much phase at POLE_HZ to be read
NODE_A_LEAST_RAD = 0.01
# M2n's gate pole must fit its entry this much better than no pole to be read
GATE_POLE_LEAST = 0.5

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

OP_NODES = {
    "v(in)": "v_in",
    "v(xdut.xcore.o1)": "v_o1",
    "v(xdut.xcore.g)": "v_g",
    "v(xdut.ota)": "v_ota",
    "v(xdut.xcore.sink)": "v_sink",
    "v(xdut.xcore.sinkb)": "v_sinkb",
    "v(xdut.xcore.sinkn)": "v_sinkn",
    "v(xdut.xcore.vb11)": "v_vb11",
    "v(xdut.pb)": "v_pb",
    "v(xdut.xcore.pbs)": "v_pbs",
    "v(xdut.nb)": "v_nb",
    "v(xdut.xcore.ibs)": "v_ibs",
    "v(xdut.xcore.o1ref)": "v_o1ref",
    "v(xdut.xcore.vshare)": "v_vshare",
    "v(out)": "v_out",
}

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class BenchError(RuntimeError):
    pass


BRANCH_PARAMETERS = model.SHARE_PARAMETERS + model.SWITCHED_PARAMETERS
INPUT_NAMES = tuple(item.name for item in fields(model.InputStage) if item.name not in BRANCH_PARAMETERS)
PORTS = ("in", "o1", "g", "vb11")


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def to_ground(path, kind, node):
    # the value of the single capacitor or resistor from a node to ground in a wiring or bench file
    found = []
    for line in Path(path).read_text().splitlines():
        parts = line.split("$")[0].split()
        if len(parts) >= 4 and parts[0].lower().startswith(kind) and parts[1] == node and parts[2] in ("0", "vss"):
            found.append(spice_number(parts[3]))
    if len(found) != 1:
        raise BenchError(f"{path}: {len(found)} elements {kind}* from {node} to ground, one expected")
    return found[0]


# running decks

class Runner:
    def __init__(self, root, folder, header, netlist):
        self.root, self.folder = Path(root), Path(folder)
        self.header, self.netlist = Path(header), Path(netlist)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"missing {path}")

    def run(self, deck, where, params=None, outputs=()):
        where = self.folder / where
        where.mkdir(parents=True, exist_ok=True)
        lines = (self.root / deck).read_text().replace("$ROOT", str(self.root)).splitlines()
        body = [f"* {lines[0]}", f".include {self.header}", f".include {self.netlist}"] + lines[1:]
        (where / "run.sp").write_text("\n".join(body) + "\n")
        (where / ".spiceinit").write_text(SPICEINIT)
        for name, text in (params or {}).items():
            (where / name).write_text(text)
        for name in outputs:
            (where / name).unlink(missing_ok=True)

        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=where, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (where / "run.log").write_text(log)
        errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
        if result.returncode != 0 or errors:
            raise BenchError(f"{deck} in {where}: ngspice exit {result.returncode}"
                             + (f", {errors[0].strip()}" if errors else ""))
        for name in outputs:
            if not (where / name).is_file():
                raise BenchError(f"{deck} in {where}: no {name}")
        return where, log


def read_print(path, expected):
    values = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise BenchError(f"{path}: unparsed line {line!r}")
        values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in expected if name not in values]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    return values


# extraction from the block runs

def _at(data, vector, hz):
    k = int(np.argmin(np.abs(data.scale - hz)))
    if abs(data.scale[k] / hz - 1) > 0.01:
        raise BenchError(f"{data.path.name} has no point near {hz:g} Hz")
    return data.scale[k], data.complex(vector)[k]


def input_matrix(folder, hz):
    # port admittances of the held input stage: current into each pin per volt on another
    y = {}
    for column in PORTS + ("sink",):
        data = read_wrdata(folder / f"y_{column}.txt")
        for row in PORTS + ("sink",):
            freq, value = _at(data, f"i(v{row})", hz)
            y[row, column] = -value
    return freq, y


# where each share's gate rests while its range is off
PARKED = {"low": "o1", "near": "vdd"}


def share_parameters(on, off, name="low"):
    # what a range adds over the range below it, read where the parked share leaves no trace.
    # The row of vb11 sees the gate through R_G, and the row of in sees the drain current.  The
    # share's g_m takes its g_ds as well, since the row of in shows them together at o1, so the
    # held stage keeps the g_ds of M11 alone.
    _, on_slow = input_matrix(on, CONDUCTANCE_HZ)
    _, off_slow = input_matrix(off, CONDUCTANCE_HZ)
    freq, on_fast = input_matrix(on, CAPACITANCE_HZ)
    _, off_fast = input_matrix(off, CAPACITANCE_HZ)
    slow = {key: on_slow[key] - off_slow[key] for key in on_slow}
    fast = {key: on_fast[key] - off_fast[key] for key in on_fast}
    s = 2j * math.pi * freq

    g_m = slow["in", "vb11"].real
    g_drain = -slow["in", "o1"].real
    to_vb11 = -fast["vb11", "o1"]
    if g_m <= 0 or g_drain <= 0 or to_vb11 == 0:
        raise BenchError(f"the {name} range adds {g_m:g} S from vb11 to in: no share")
    c_g = (g_m * to_vb11 / (s * (fast["in", "vb11"] - fast["vb11", "in"]))).real
    if c_g <= 0:
        raise BenchError(f"the {name} share gives C_G {c_g:g} F")
    c_gd = (-c_g * fast["vb11", "in"] / to_vb11).real
    tau = ((c_g * s / to_vb11 - 1) / s).real

    # a share parked at its source left C_gd between in and o1
    drain = fast["in", "o1"] - (c_gd * s if PARKED[name] == "o1" else 0)
    a = ((g_m - c_gd * s) * c_g * s / ((drain + g_drain) * (1 + tau * s))).real
    c_gg = tau * a - c_g - c_gd
    if a <= 0 or c_gd < -0.1 * c_g or c_gg < -0.1 * c_g:
        raise BenchError(f"the {name} share gives 1/R_G {a:g} S, gate to in {c_gd:g} F "
                         f"and gate to ground {c_gg:g} F")
    return dict(zip(model.SHARES[name], (g_drain, 1 / a, c_g, max(c_gg, 0.0), max(c_gd, 0.0))))


def switched_parameters(on, off, share):
    # what the near range adds once the near share is taken out.  M2n's gate follows in through
    # a switch whose pole, at ss_cold far below the band, is fitted to the whole entry from in
    # to o1 beside a plain C_gd; its gate's capacitance and the drains behind o1's switches are
    # what their poles add to the real parts at in and at o1.
    freq, added = _added(on, off, share, ("o1", "in"))
    g_m = added[_slow(freq)].real
    if g_m <= 0:
        raise BenchError(f"the near range adds {g_m:g} S from in to o1: no M2n")
    inside = _band(freq, SWITCH_BAND_HZ)
    tau = _follower_pole(freq[inside], added[inside], g_m)

    freq, added = _added(on, off, share, ("in", "in"))
    inside = _band(freq, SWITCH_BAND_HZ)
    _, c_2n = _series_rc(freq[inside], added.real[inside] - added[_slow(freq)].real, [tau])
    if c_2n <= 0:
        raise BenchError(f"M2n's gate gives {c_2n:g} F at in")

    freq, added = _added(on, off, share, ("o1", "o1"))
    inside = _band(freq, SWITCH_BAND_HZ)
    tau_o1, c_o1n = _series_rc(freq[inside], added.real[inside] - added[_slow(freq)].real, RC_TAUS)
    if c_o1n <= 0:
        raise BenchError(f"o1's switched drains give {c_o1n:g} F")
    return {"g_m2n": g_m, "r_2n": tau / c_2n, "c_2n": c_2n, "r_o1n": tau_o1 / c_o1n, "c_o1n": c_o1n}


# the band runs past the poles of the switched nodes, the loop's crossover lies inside it
SWITCH_BAND_HZ = (10e6, 3e9)
RC_TAUS = np.logspace(-12, -8, 801)


def _slow(freq):
    k = int(np.argmin(np.abs(freq - CONDUCTANCE_HZ)))
    if abs(freq[k] / CONDUCTANCE_HZ - 1) > 0.01:
        raise BenchError(f"no point near {CONDUCTANCE_HZ:g} Hz")
    return k


def _band(freq, band):
    inside = (freq >= band[0] * 0.999) & (freq <= band[1] * 1.001)
    if np.count_nonzero(inside) < 8:
        raise BenchError(f"fewer than 8 points from {band[0]:g} to {band[1]:g} Hz")
    return inside


def _added(on, off, share, key):
    # what a range adds at one entry over frequency, with its share taken out
    row, column = key
    on_data = read_wrdata(on / f"y_{column}.txt")
    off_data = read_wrdata(off / f"y_{column}.txt")
    if on_data.scale.size != off_data.scale.size or not np.allclose(on_data.scale, off_data.scale, rtol=1e-9):
        raise BenchError(f"{on} and {off} are on other frequency grids")
    freq = on_data.scale
    added = -(on_data.complex(f"i(v{row})") - off_data.complex(f"i(v{row})"))
    stage = model.InputStage(**{**{name: 0.0 for name in INPUT_NAMES + BRANCH_PARAMETERS}, **share})
    return freq, added - stage.shares(2j * math.pi * freq)[key]


def _follower_pole(freq, added, g_m):
    # least squares of g_m / (1 + tau s) - C s on the entry, C linear for each tau
    s = 2j * math.pi * freq
    errors = []
    for tau in RC_TAUS:
        rest = added - g_m / (1 + tau * s)
        rest = np.concatenate([rest.real, rest.imag])
        shape = np.concatenate([-s.real, -s.imag])[:, None]
        solution = np.linalg.lstsq(shape, rest, rcond=None)[0]
        errors.append(float(np.sum((rest - shape @ solution) ** 2)))
    k = int(np.argmin(errors))
    # the pole must show against M2n's g_m, as no pole at all would fit as well
    if k in (0, RC_TAUS.size - 1) or errors[k] > (1 - GATE_POLE_LEAST) * errors[0]:
        raise BenchError(f"M2n's entry from in to o1 shows no gate pole between "
                         f"{1 / (2 * math.pi * RC_TAUS[-1]):g} and {1 / (2 * math.pi * RC_TAUS[0]):g} Hz")
    return float(RC_TAUS[k])


def _series_rc(freq, rise, taus):
    # least squares of g + c w^2 tau / (1 + w^2 tau^2) on a rise of the real part, g and c
    # linear for each tau; g takes what the share leaves in the real part
    omega = 2 * math.pi * freq
    errors, values = [], []
    for tau in taus:
        shape = np.stack([np.ones_like(omega), omega ** 2 * tau / (1 + (omega * tau) ** 2)], axis=1)
        solution = np.linalg.lstsq(shape, rise, rcond=None)[0]
        errors.append(float(np.sum((rise - shape @ solution) ** 2)))
        values.append(float(solution[1]))
    k = int(np.argmin(errors))
    if len(taus) > 1 and k in (0, len(taus) - 1):
        raise BenchError(f"a switched node's pole lies outside {1 / (2 * math.pi * taus[-1]):g} "
                         f"to {1 / (2 * math.pi * taus[0]):g} Hz")
    return float(taus[k]), values[k]


def _held_matrix(folder, hz, shares):
    freq, y = input_matrix(folder, hz)
    if shares:
        parameters = {name: 0.0 for name in BRANCH_PARAMETERS}
        parameters.update(shares)
        stage = model.InputStage(**{name: 0.0 for name in INPUT_NAMES}, **parameters)
        for key, value in stage.shares(np.array([2j * math.pi * freq])).items():
            y[key] = y[key] - value[0]
    return freq, y


def input_stage(folder, shares=None):
    # conductances at low frequency; capacitances near the loop's crossover
    _, y = _held_matrix(folder, CONDUCTANCE_HZ, shares)
    _, y_vb11 = _held_matrix(folder, VB11_HZ, shares)
    freq, y_fast = _held_matrix(folder, CAPACITANCE_HZ, shares)
    omega = 2 * math.pi * freq

    def charge(row, column):
        return -y_fast[row, column].imag / omega

    g_m11 = -y["o1", "g"].real
    g_ds11 = -y["in", "o1"].real - g_m11
    g_m10 = -y["g", "vb11"].real
    return {
        "g_m2": y["o1", "in"].real + g_ds11,
        "g_m11": g_m11,
        "g_ds11": g_ds11,
        "g_o1": y["o1", "o1"].real - g_m11 - g_ds11,
        "g_in": y["in", "in"].real - g_ds11,
        "g_m10": g_m10,
        "g_g": y["g", "g"].real - g_m10,
        "g_vb11": y_vb11["vb11", "vb11"].real - g_m10,
        "g_m1": y["in", "sink"].real,
        "c_in": -charge("in", "in"),
        "c_o1": -charge("o1", "o1"),
        "c_g": -charge("g", "g"),
        "c_vb11": -charge("vb11", "vb11"),
        "c_sink": -charge("sink", "sink"),
        "c_in_o1": charge("in", "o1"),
        "c_o1_in": charge("o1", "in"),
        "c_o1_g": charge("o1", "g"),
        "c_g_o1": charge("g", "o1"),
        "c_in_g": charge("in", "g"),
        "c_g_in": charge("g", "in"),
        "c_g_vb11": charge("g", "vb11"),
        "c_vb11_g": charge("vb11", "g"),
        **{name: 0.0 for name in BRANCH_PARAMETERS},
        **(shares or {}),
    }


def postamp(folder, c_load):
    gain = read_wrdata(folder / "gain.txt")
    _, a0 = _at(gain, "v(out)", CONDUCTANCE_HZ)
    freq, y_in = _at(gain, "i(vo1)", CAPACITANCE_HZ)
    y_in = -y_in

    output = read_wrdata(folder / "output.txt")
    freq_out, z_out = _at(output, "v(out)", CAPACITANCE_HZ)
    y_out = 1 / z_out - 2j * math.pi * freq_out * c_load
    g_out, c_out = y_out.real, y_out.imag / (2 * math.pi * freq_out)

    # node a's pole is the phase that the follower's pole leaves
    freq_pole, h = _at(gain, "v(out)", POLE_HZ)
    lag = -np.angle(h / a0.real)
    follower = math.atan(2 * math.pi * freq_pole * (c_out + c_load) / g_out)
    if not NODE_A_LEAST_RAD < lag - follower < math.pi / 2:
        raise BenchError(f"post-amplifier phase {math.degrees(lag):.1f} deg at {freq_pole:g} Hz "
                         f"leaves no pole for node a beside the follower's {math.degrees(follower):.1f} deg")
    return {
        "a0": a0.real,
        "f_a": freq_pole / math.tan(lag - follower),
        "g_out": g_out,
        "c_out": c_out,
        "c_o1": y_in.imag / (2 * math.pi * freq),
    }


def _first_crossing(time, values, level, rising, after=0.0):
    keep = time >= after
    found = measure._crossings(time[keep], values[keep], level, rising)
    if found.size == 0:
        raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")
    return float(found[0])


def _two_pole_crossing(step, level, f_c, f_p):
    # time at which a step through the two poles reaches level
    a, b = 2 * math.pi * f_c, 2 * math.pi * f_p
    time = np.linspace(0, 20 / min(a, b), 200001)
    if abs(a - b) < 1e-6 * a:
        rise = 1 - (1 + a * time) * np.exp(-a * time)
    else:
        rise = 1 - (b * np.exp(-a * time) - a * np.exp(-b * time)) / (b - a)
    index = int(np.argmax(step * rise >= level))
    if step * rise[index] < level:
        raise BenchError(f"a {step * 1e3:g} mV step never reaches {level * 1e3:g} mV through the poles")
    return float(time[index])


COMPARATOR_MID_HZ = 1e6
COMPARATOR_LOW_HZ = 10.0
COMPARATOR_NOISE_HZ = 10e6
COMPARATOR_STEP_V = 20e-3
COMPARATOR_STEP_S = 1e-6


def comparator(folder, vdd):
    ac = read_wrdata(folder / "ac.txt")
    freq = ac.scale
    inp, base, decision = (ac.complex(name) for name in ("inp", "base", "decision"))
    try:
        f_c = measure.bandwidth_3db(freq, inp, abs(inp[np.argmin(np.abs(freq - COMPARATOR_MID_HZ))]),
                                    COMPARATOR_MID_HZ)
        f_b = measure.bandwidth_3db(freq, base, abs(base[0]), COMPARATOR_LOW_HZ)
        stage = decision / (inp - base)
        f_p = measure.bandwidth_3db(freq, stage, abs(stage[np.argmin(np.abs(freq - COMPARATOR_MID_HZ))]),
                                    COMPARATOR_MID_HZ)
    except ValueError as error:
        raise BenchError(f"comparator: {error}") from None

    noise = read_wrdata(folder / "noise.txt")
    k = int(np.argmin(np.abs(noise.scale - COMPARATOR_NOISE_HZ)))
    e_n = noise.real("inoise_spectrum")[k] ** 2

    rest = read_print(folder / "held.txt", ["rest"])["rest"]
    ramp = read_wrdata(folder / "ramp.txt")
    time, difference, stop = ramp.scale, ramp.real("difference"), ramp.real("v(stop)")
    rise = _first_crossing(time, stop, vdd / 2, True)
    fall = _first_crossing(time, stop, vdd / 2, False, after=rise)
    at_rise = float(np.interp(rise, time, difference))
    at_fall = float(np.interp(fall, time, difference))

    step = read_wrdata(folder / "step.txt")
    edge = _first_crossing(step.scale, step.real("v(stops)"), vdd / 2, True, after=COMPARATOR_STEP_S)
    v_th = at_rise - rest
    t_d = edge - COMPARATOR_STEP_S - _two_pole_crossing(COMPARATOR_STEP_V, v_th, f_c, f_p)
    if not t_d > 0:
        raise BenchError(f"comparator: stop follows the step {t_d * 1e12:.1f} ps ahead of its poles")
    return {"f_c": f_c, "f_p": f_p, "tau_b": 1 / (2 * math.pi * f_b), "v_th": v_th,
            "v_hys": at_rise - at_fall, "t_d": t_d, "e_n": e_n}


def servo(folder):
    inn = read_wrdata(folder / "y_inn.txt")
    _, g_low = _at(inn, "i(vsink)", SERVO_LOW_HZ)
    freq_pole, g_pole = _at(inn, "i(vsink)", SERVO_POLE_HZ)
    g_low, g_pole = -g_low, -g_pole
    lag = -np.angle(g_pole / g_low.real)
    if not 0 < lag < math.pi / 2:
        raise BenchError(f"servo phase {math.degrees(lag):.2f} deg at {freq_pole:g} Hz gives no input pole")

    freq, y_inn = _at(inn, "i(vinn)", SERVO_INPUT_HZ)
    z_inn = 1 / -y_inn
    sink = read_wrdata(folder / "y_sink.txt")
    freq_sink, y_sink = _at(sink, "i(vsink)", SERVO_LOW_HZ)
    y_sink = -y_sink
    return {
        "g_s": g_low.real,
        "f_s": freq_pole / math.tan(lag),
        "g_sink": y_sink.real,
        "c_i": y_sink.imag / (2 * math.pi * freq_sink),
        "r_in": z_inn.real,
        "c_in": -1 / (2 * math.pi * freq * z_inn.imag),
    }


def _density(folder, name):
    data = read_wrdata(folder / name)
    return data.scale, data.real("onoise_spectrum") ** 2


def _between(first, second, total, ports, device):
    # a device between two held ports puts opposite currents into them, which cancel in their sum
    common = (first + second - total) / 2
    if np.any(common < -1e-3 * np.minimum(first, second)):
        raise BenchError(f"{ports} port noise correlate with the wrong sign for {device}'s channel")
    return np.maximum(common, 0.0)


def noise(input_folder, postamp_folder, servo_folder):
    spectra = {}
    freq = None
    for key, folder, name in (("port_in", input_folder, "n_in.txt"), ("port_o1", input_folder, "n_o1.txt"),
                              ("port_g", input_folder, "n_g.txt"), ("port_vb11", input_folder, "n_vb11.txt"),
                              ("sum", input_folder, "n_sum.txt"), ("gate", input_folder, "n_gate.txt"),
                              ("nb", input_folder, "n_nb.txt"),
                              ("sink", servo_folder, "n_sink.txt"), ("servo_o1", servo_folder, "n_inn.txt"),
                              ("postamp", postamp_folder, "n_out.txt")):
        scale, spectra[key] = _density(folder, name)
        if freq is None:
            freq = scale
        elif scale.size != freq.size or not np.allclose(scale, freq, rtol=1e-9):
            raise BenchError(f"{folder / name} is on another frequency grid")

    m11 = _between(spectra["port_in"], spectra["port_o1"], spectra["sum"], "in and o1", "M11")
    m10 = _between(spectra["port_g"], spectra["port_vb11"], spectra["gate"], "g and vb11", "M10")

    # the nb line, held in the block run, as a voltage behind its own admittance
    transfer = read_wrdata(input_folder / "y_nb.txt")
    if transfer.scale.size != freq.size or not np.allclose(transfer.scale, freq, rtol=1e-9):
        raise BenchError(f"{input_folder / 'y_nb.txt'} is on another frequency grid than the noise runs")
    line = -transfer.complex("i(vnb)")
    if np.any(line.real <= 0):
        raise BenchError("the admittance of nb has no positive real part")
    gains = {f"nb_{port}": (-transfer.complex(f"i(v{port})")).real.tolist() for port in PORTS}
    return {
        "freq": freq.tolist(),
        "in": np.maximum(spectra["port_in"] - m11, 0.0).tolist(),
        "o1": np.maximum(spectra["port_o1"] - m11, 0.0).tolist(),
        "m11": m11.tolist(),
        "g": np.maximum(spectra["port_g"] - m10, 0.0).tolist(),
        "m10": m10.tolist(),
        "vb11": np.maximum(spectra["port_vb11"] - m10, 0.0).tolist(),
        "sink": spectra["sink"].tolist(),
        "servo_o1": spectra["servo_o1"].tolist(),
        "postamp": spectra["postamp"].tolist(),
        "nb": (spectra["nb"] / np.abs(line) ** 2).tolist(),
        **gains,
    }


# the command

SERVO_LINES = ("sink", "sinkb", "sinkn")


def servo_lines(setting):
    # the lines that the servo drives in a range, as agor_servo steers them
    if setting["nr"]:
        return ("sinkb", "sinkn")
    if setting["rng"]:
        return ("sinkb",)
    return ("sink",)


def line_sources(setting, deck):
    # the input deck drives the servo's line through vsink, the servo deck drives its output
    # and leaves the line on its capacitors; both rest the other lines at the channel's levels
    driven = servo_lines(setting)
    lines = []
    if deck == "input":
        lines.append(f"vsink {driven[0]} 0 dc {{v_{driven[0]}}} ac 0")
        lines += [f"vjoin_{line} {line} {driven[0]} dc 0" for line in driven[1:]]
    lines += [f"vrest_{line} {line} 0 dc {{v_{line}}}" for line in SERVO_LINES if line not in driven]
    return "".join(line + "\n" for line in lines)


def block_runs(runner, root, temp, vdd):
    channel_file = root / "cells" / "agor_channel.spice"
    ac_bench = root / "benches" / "ac.sp"
    bench = {
        "c_pd": to_ground(ac_bench, "c", "in"),
        "r_pd": to_ground(ac_bench, "r", "in"),
        "c_load": to_ground(ac_bench, "c", "out"),
        "c_route_in": to_ground(channel_file, "c", "in"),
        "c_route_o1": to_ground(channel_file, "c", "o1"),
        "c_route_vb11": to_ground(channel_file, "c", "vb11"),
        "temp": temp,
    }

    folders = {}
    for case, setting in CASES.items():
        case_sp = (f".param rng={setting['rng']} nr={setting['nr']}\n"
                   f".param ambient={setting['ambient']!r}\n")
        where, _ = runner.run("benches/model/op.sp", f"{case}/op", {"case.sp": case_sp}, ["op.txt"])
        op = read_print(where / "op.txt", OP_NODES)
        op_sp = "".join(f".param {OP_NODES[node]}={op[node]!r}\n" for node in OP_NODES)
        folders[case] = {}
        for deck, outputs in (("input", ["held.txt", "y_in.txt", "y_o1.txt", "y_g.txt", "y_vb11.txt",
                                         "y_sink.txt", "y_nb.txt", "n_in.txt", "n_o1.txt", "n_g.txt",
                                         "n_vb11.txt", "n_sum.txt", "n_gate.txt", "n_nb.txt"]),
                              ("postamp", ["held.txt", "gain.txt", "output.txt", "n_out.txt"]),
                              ("servo", ["held.txt", "y_inn.txt", "y_sink.txt", "n_sink.txt", "n_inn.txt"])):
            params = {"case.sp": case_sp, "op.sp": op_sp, "lines.sp": line_sources(setting, deck)}
            folders[case][deck], _ = runner.run(f"benches/model/{deck}.sp", f"{case}/{deck}", params, outputs)
        _check_held(folders[case], op, setting["ambient"], bench["r_pd"])
        if case == timing.DETECT_CASE:
            folders["comparator"], _ = runner.run("benches/model/comparator.sp", "comparator",
                                                  {"case.sp": case_sp, "op.sp": op_sp},
                                                  ["held.txt", "ac.txt", "noise.txt", "ramp.txt", "step.txt"])

    # the low share is what the low range adds to the high range, the near share what the near
    # range adds to the low range, whose share stays on
    low = share_parameters(folders["lo"]["input"], folders["hi"]["input"], "low")
    try:
        near = share_parameters(folders["near"]["input"], folders["lo"]["input"], "near")
        near.update(switched_parameters(folders["near"]["input"], folders["lo"]["input"], near))
    except BenchError as error:
        # a near range that has left its operating point has no small-signal model; the high
        # and low ranges still have theirs, and the bench says which range it leaves out
        print(f"near_status: not modelled, {error}")
        near = None
    cases = {}
    for case, setting in CASES.items():
        if setting["nr"] and near is None:
            continue
        runs = folders[case]
        shares = {**(low if setting["rng"] or setting["nr"] else {}), **(near if setting["nr"] else {})}
        route_sink = sum(to_ground(channel_file, "c", line) for line in servo_lines(setting))
        cases[case] = {
            "input": input_stage(runs["input"], shares),
            "postamp": postamp(runs["postamp"], bench["c_load"]),
            "servo": servo(runs["servo"]),
            "bench": {**bench, "c_route_sink": route_sink, "ambient": setting["ambient"]},
            "noise": noise(runs["input"], runs["postamp"], runs["servo"]),
        }
    return cases, comparator(folders["comparator"], vdd)


def _check_held(runs, op, ambient, r_pd):
    # the held blocks must draw what the closed loop gave them, or the operating point was lost;
    # at in the source stands in for the photodiode's leakage and the ambient current
    held = read_print(runs["input"] / "held.txt",
                      ["i(vin)", "i(vo1)", "i(vg)", "i(vvb11)", "i(vsink)", "i(vnb)"])
    servo_held = read_print(runs["servo"] / "held.txt", ["i(vsink)"])
    expected_in = op["v(in)"] / r_pd - ambient
    checks = [("input stage", "o1", held["i(vo1)"], 0.0), ("input stage", "g", held["i(vg)"], 0.0),
              ("input stage", "vb11", held["i(vvb11)"], 0.0), ("input stage", "in", held["i(vin)"], expected_in),
              ("input stage", "the servo's line", held["i(vsink)"], 0.0),
              ("input stage", "nb", held["i(vnb)"], 0.0),
              ("servo", "sink", servo_held["i(vsink)"], 0.0)]
    for block, port, value, expected in checks:
        if abs(value - expected) > HELD_TOLERANCE_A:
            raise BenchError(f"{block} draws {value:g} A at {port} when held, {expected:g} A expected")
    out = read_print(runs["postamp"] / "held.txt", ["v(out)"])["v(out)"]
    if abs(out - op["v(out)"]) > 1e-3:
        raise BenchError(f"post-amplifier gives out = {out:.4f} V when held, the channel {op['v(out)']:.4f} V")


def transistor_runs(runner):
    figures = {}
    for deck in TRANSISTOR_DECKS:
        where, log = runner.run(f"benches/{deck}.sp", f"transistors/{deck}")
        if deck == "ambient":
            for name in ("shift_hi_mv", "shift_lo_mv"):
                match = re.search(rf"^{name} = (\S+)$", log, re.MULTILINE)
                if not match:
                    raise BenchError(f"ambient deck printed no {name}")
                figures[name] = float(match.group(1))
            continue
        for line in post.run(deck, where):
            match = re.fullmatch(r"(\w+) = (\S+)", line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def compare(channels, transistors, decision=None):
    hi, lo = (channels[name].figures() for name in ("hi", "lo"))
    figures = [
        ("bw_err_pct", 100 * (hi["bw_mhz"] / transistors["bw_hi_mhz"] - 1)),
        ("bw_hi_mhz", hi["bw_mhz"]), ("bw_hi_transistors_mhz", transistors["bw_hi_mhz"]),
        ("bw_lo_mhz", lo["bw_mhz"]), ("bw_lo_transistors_mhz", transistors["bw_lo_mhz"]),
        ("gain_hi_dbohm", hi["gain_dbohm"]), ("gain_hi_transistors_dbohm", transistors["zt_hi_dbohm"]),
        ("gain_lo_dbohm", lo["gain_dbohm"]), ("gain_lo_transistors_dbohm", transistors["zt_lo_dbohm"]),
        ("peak_hi_db", hi["peak_db"]), ("peak_hi_transistors_db", transistors["peak_hi_db"]),
        ("peak_lo_db", lo["peak_db"]), ("peak_lo_transistors_db", transistors["peak_lo_db"]),
        ("noise_hi_na", hi["noise_na"]), ("noise_hi_transistors_na", transistors["in_hi_narms"]),
        ("noise_lo_na", lo["noise_na"]),
        ("shift_hi_mv", 1e3 * channels["hi"].ambient_shift()),
        ("shift_hi_transistors_mv", transistors["shift_hi_mv"]),
        ("shift_lo_mv", 1e3 * channels["lo"].ambient_shift()),
        ("shift_lo_transistors_mv", transistors["shift_lo_mv"]),
    ]
    if "near" in channels:
        near = channels["near"].figures()
        figures += [
            ("bw_near_err_pct", 100 * (near["bw_mhz"] / transistors["bw_near_mhz"] - 1)),
            ("bw_near_mhz", near["bw_mhz"]), ("bw_near_transistors_mhz", transistors["bw_near_mhz"]),
            ("gain_near_dbohm", near["gain_dbohm"]), ("gain_near_transistors_dbohm", transistors["zt_near_dbohm"]),
            ("peak_near_db", near["peak_db"]), ("peak_near_transistors_db", transistors["peak_near_db"]),
        ]

    # a 2 uA pulse on 20 uA of ambient against seeded noise of the model's density
    pulse = snr.snr_db(channels["hi_amb20"], SNR_SEED)
    figures += [
        ("snr_db", pulse.snr_db),
        ("snr_peak_mv", 1e3 * pulse.peak),
        ("snr_rms_mv", 1e3 * pulse.rms),
        ("snr_rms_density_mv", 1e3 * pulse.rms_analytic),
    ]

    # the same pulse with no band filter, as a comparator behind out would see it
    figures.append(("snr_full_db", snr.snr_full_db(channels["hi_amb20"]).snr_db))

    # the comparator's decision at the 3 mV code: edges from noise alone, and the 2 uA pulse
    if decision is not None:
        rate, rms, zero_rate = timing.false_rate(channels[timing.DETECT_CASE], decision)
        detect, peak, _ = timing.detect_probability(channels[timing.DETECT_CASE], decision)
        figures += [
            ("false_rate_hz", rate),
            ("decision_rms_mv", 1e3 * rms),
            ("decision_zero_rate_mhz", zero_rate / 1e6),
            ("detect_2ua", detect),
            ("detect_peak_mv", 1e3 * peak),
            ("cmp_threshold_mv", 1e3 * decision.v_th),
            ("cmp_hysteresis_mv", 1e3 * decision.v_hys),
            ("cmp_band_mhz", decision.f_c / 1e6),
            ("cmp_stage_mhz", decision.f_p / 1e6),
            ("cmp_delay_ns", 1e9 * decision.t_d),
        ]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m agor.model_bench",
                                     description="Feed the AGOR model from block runs at one corner and "
                                                 "compare it with the transistors.")
    parser.parse_args(argv)
    try:
        env = {name: os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                                   "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_CORNER")}
    except KeyError as error:
        print(f"model: {error.args[0]} is not set; run through signoff", file=sys.stderr)
        return 1

    root = Path.cwd()
    folder = Path(env["SIGNOFF_DIR"])
    try:
        runner = Runner(root, folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
        cases, decision = block_runs(runner, root, float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"]))
        params = {"corner": env["SIGNOFF_CORNER"], "cases": cases, "comparator": decision}
        (folder / "model.json").write_text(json.dumps(params, indent=1))
        channels = model.load(folder / "model.json")
        transistors = transistor_runs(runner)
        figures = compare(channels, transistors, timing.comparator_from_raw(decision))
    except (BenchError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        if not math.isfinite(value):
            print(f"model: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
