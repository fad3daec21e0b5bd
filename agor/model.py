import json
import math
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from agor import measure

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
MIDBAND_HZ = 1e6
NOISE_BAND_HZ = (1e6, 150e6)
CASES = ("hi", "lo", "near", "hi_amb20")
OPTIONAL_CASES = ("near",)


class ModelError(ValueError):
    pass


def _value(group, name, raw):
    try:
        value = float(raw)
    except (TypeError, ValueError):
        raise ModelError(f"{group}.{name} is not a number: {raw!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"{group}.{name} is not finite: {raw!r}")
    return value


def build_part(cls, group, raw):
    if not isinstance(raw, dict):
        raise ModelError(f"{group} is not a table of parameters")
    names = [item.name for item in fields(cls)]
    missing = [name for name in names if name not in raw]
    if missing:
        raise ModelError(f"{group} lacks {', '.join(missing)}")
    unknown = sorted(set(raw) - set(names))
    if unknown:
        raise ModelError(f"{group} has unknown parameters {', '.join(unknown)}")
    part = cls(**{name: _value(group, name, raw[name]) for name in names})
    part.check(group)
    return part


def _positive(group, part, *names):
    for name in names:
        if getattr(part, name) <= 0:
            raise ModelError(f"{group}.{name} must be positive, got {getattr(part, name):g}")


def _not_negative(group, part, *names):
    for name in names:
        if getattr(part, name) < 0:
            raise ModelError(f"{group}.{name} must not be negative, got {getattr(part, name):g}")


# input stage, nodes in, o1, g and vb11

@dataclass(frozen=True)
class InputStage:
    g_m2: float       # S, M2
    g_m11: float      # S, M11
    g_ds11: float     # S
    g_o1: float       # S, o1 to ground: M9, M2 and the shares' sources
    g_in: float       # S, in to ground: M1 and the copiers
    g_m10: float      # S, M10's diode from vb11 to g
    g_g: float        # S, g to ground: M12 and the replica's gate resistor
    g_vb11: float     # S, vb11 to ground: the shunt reference, M13b and the dummies
    g_m1: float       # S, servo's line to in: M1, M1b or M1b with M1n
    c_in: float       # F, total at in, block alone
    c_o1: float       # F, total at o1, block alone
    c_g: float        # F, total at g
    c_vb11: float     # F, total at vb11, with its 15 pF
    c_sink: float     # F, gates on the servo's line
    c_in_o1: float    # F, charge at in per volt at o1
    c_o1_in: float    # F
    c_o1_g: float     # F
    c_g_o1: float     # F, C_G: M11's gate charge per volt at its source
    c_in_g: float     # F
    c_g_in: float     # F
    c_g_vb11: float   # F, M10
    c_vb11_g: float   # F
    g_m11b: float     # S, low share, zero in the high range
    r_gb: float       # ohm, M10b from gb to vb11
    c_gb: float       # F, low share's C_G
    c_gbg: float      # F, gb to ground
    c_gbd: float      # F, gb to in
    g_m11n: float     # S, near share, zero outside the near range
    r_gn: float       # ohm, M10n and its switch from gn to vb11
    c_gn: float       # F, near share's C_G
    c_gng: float      # F, gn to ground
    c_gnd: float      # F, gn to in
    g_m2n: float      # S, M2n, zero outside the near range
    r_2n: float       # ohm, M2n's gate switch from in
    c_2n: float       # F, M2n's gate to ground, with what else hangs on in behind a switch
    r_o1n: float      # ohm, switches from o1 to M9n's and M9e's drains
    c_o1n: float      # F, behind them, zero outside the near range

    def check(self, group):
        _positive(group, self, "g_m2", "g_m11", "g_m10", "g_m1", "c_in", "c_o1", "c_vb11")
        _not_negative(group, self, "g_ds11", "g_o1", "g_in", "g_g", "g_vb11", "c_g", "c_g_o1",
                      "c_sink", *SHARE_PARAMETERS, *SWITCHED_PARAMETERS)
        for g_m, r_g, *_ in SHARES.values():
            if getattr(self, g_m) > 0 and getattr(self, r_g) <= 0:
                raise ModelError(f"{group}.{r_g} must be positive with a share, got {getattr(self, r_g):g}")
        if self.g_m2n > 0 and (self.r_2n <= 0 or self.c_2n <= 0):
            raise ModelError(f"{group}.r_2n and c_2n must be positive with M2n, "
                             f"got {self.r_2n:g} and {self.c_2n:g}")
        if self.c_o1n > 0 and self.r_o1n <= 0:
            raise ModelError(f"{group}.r_o1n must be positive with c_o1n, got {self.r_o1n:g}")

    @property
    def r_g(self):
        # R_G with vb11 held
        return 1 / (self.g_m10 + self.g_g)

    def active_inductor(self, s):
        # Z_f into M11's source with its drain held, C_G alone at g
        return (self.r_g * self.c_g_o1 * s + 1) / (self.g_m11 + self.c_g_o1 * s)

    def share(self, s, name="low"):
        return share_admittance(s, *(getattr(self, key) for key in SHARES[name]))

    def shares(self, s):
        # the feedback shares and the near range's switched nodes
        total = {key: np.zeros_like(s) for key in SHARE_ENTRIES}
        for name in SHARES:
            for key, value in self.share(s, name).items():
                total[key] = total[key] + value
        switched = switched_admittance(s, *(getattr(self, name) for name in SWITCHED_PARAMETERS))
        for key, value in switched.items():
            total[key] = total[key] + value
        return total


# each feedback share beside M11 by its g_m, its gate's resistance to vb11 and its gate's
# capacitance to o1, to ground and to in
SHARES = {
    "low": ("g_m11b", "r_gb", "c_gb", "c_gbg", "c_gbd"),
    "near": ("g_m11n", "r_gn", "c_gn", "c_gng", "c_gnd"),
}
SHARE_PARAMETERS = SHARES["low"] + SHARES["near"]
SHARE_NODES = ("in", "o1", "vb11")
SHARE_ENTRIES = tuple((row, column) for row in SHARE_NODES for column in SHARE_NODES)


# what the near range hangs on in and o1 behind switches: M2n by its g_m, its gate switch's
# resistance from in and its gate's capacitance, and the current sources' drains at o1
SWITCHED_PARAMETERS = ("g_m2n", "r_2n", "c_2n", "r_o1n", "c_o1n")


def switched_admittance(s, g_m2n, r_2n, c_2n, r_o1n, c_o1n):
    # each node behind its switch eliminated: in charges M2n's gate, which o1 follows by g_m2n
    entries = {key: np.zeros_like(s) for key in SHARE_ENTRIES}
    if g_m2n > 0:
        follow = 1 / (1 + r_2n * c_2n * s)
        entries["in", "in"] = c_2n * s * follow
        entries["o1", "in"] = g_m2n * follow
    if c_o1n > 0:
        entries["o1", "o1"] = c_o1n * s / (1 + r_o1n * c_o1n * s)
    return entries


def share_admittance(s, g_m, r_g, c_g, c_gg, c_gd):
    # one share with its gate eliminated: currents leaving in, o1 and vb11 per volt at each
    if g_m == 0:
        return {key: np.zeros_like(s) for key in SHARE_ENTRIES}
    a = 1 / r_g
    d = a + (c_g + c_gg + c_gd) * s
    gate = {"in": c_gd * s / d, "o1": c_g * s / d, "vb11": a / d}
    entries = {}
    for column in SHARE_NODES:
        own = {node: float(node == column) for node in SHARE_NODES}
        channel = g_m * (own["o1"] - gate[column])
        entries["in", column] = -channel + c_gd * s * (own["in"] - gate[column])
        entries["o1", column] = channel + c_g * s * (own["o1"] - gate[column])
        entries["vb11", column] = a * (own["vb11"] - gate[column])
    return entries


@dataclass(frozen=True)
class PostAmp:
    a0: float         # V/V, o1 to out at low frequency, inverting
    f_a: float        # Hz, pole of node a
    g_out: float      # S, follower's output conductance
    c_out: float      # F, follower's own capacitance at out
    c_o1: float       # F, load on o1

    def check(self, group):
        _positive(group, self, "f_a", "g_out")
        _not_negative(group, self, "c_out", "c_o1")

    def gain(self, s, c_load):
        follower = self.g_out / (self.g_out + (self.c_out + c_load) * s)
        return self.a0 / (1 + s / (2 * math.pi * self.f_a)) * follower


@dataclass(frozen=True)
class Servo:
    g_s: float        # S, o1 to sink current, low frequency
    f_s: float        # Hz, pole of the input filter and pair
    g_sink: float     # S, output conductance at sink
    c_i: float        # F, integrating capacitor with the output's own
    r_in: float       # ohm, input resistor seen from o1
    c_in: float       # F, pair's gate behind it

    def check(self, group):
        _positive(group, self, "g_s", "f_s", "c_i", "r_in", "c_in")
        _not_negative(group, self, "g_sink")

    def transconductance(self, s):
        return self.g_s / (1 + s / (2 * math.pi * self.f_s))

    def load(self, s):
        return self.c_in * s / (1 + self.r_in * self.c_in * s)


@dataclass(frozen=True)
class Bench:
    c_pd: float       # F, photodiode
    r_pd: float       # ohm, photodiode's leakage path
    c_load: float     # F, next stage at out
    c_route_in: float
    c_route_o1: float
    c_route_sink: float
    c_route_vb11: float
    ambient: float    # A, DC photocurrent of the operating point
    temp: float       # C

    def check(self, group):
        _positive(group, self, "c_pd", "r_pd")
        _not_negative(group, self, "c_load", "c_route_in", "c_route_o1", "c_route_sink", "c_route_vb11",
                      "ambient")


# noise densities, one-sided, on a common frequency grid
NOISE_SOURCES = {
    "in": "A2/Hz, short-circuit at in without M11: M1 and the copiers",
    "o1": "A2/Hz, short-circuit at o1 without M11: M2, M9, the shares' sources and the pb lines",
    "m11": "A2/Hz, M11's channel with the shares', from o1 into in",
    "g": "A2/Hz, short-circuit at g without M10: M12",
    "m10": "A2/Hz, M10's channel, from vb11 into g",
    "vb11": "A2/Hz, short-circuit at vb11 without M10: the shunt reference, its divider and M13b",
    "sink": "A2/Hz, servo's output at sink",
    "servo_o1": "A2/Hz, servo's input resistor into o1",
    "postamp": "V2/Hz, at out with o1 held",
    "nb": "V2/Hz, nb line's own noise, open-circuit: its filter resistor and the reference",
}

# the nb line's noise reaches several ports at once, through these real parts of the port
# admittances to nb
NB_TRANSFERS = {
    "nb_in": "S, current leaving in per volt at nb",
    "nb_o1": "S, current leaving o1 per volt at nb",
    "nb_g": "S, current leaving g per volt at nb: M12",
    "nb_vb11": "S, current leaving vb11 per volt at nb: M12b and M12n through their diodes",
}


@dataclass(frozen=True)
class Noise:
    freq: np.ndarray
    density: dict
    transfer: dict

    @classmethod
    def from_raw(cls, group, raw):
        if not isinstance(raw, dict):
            raise ModelError(f"{group} is not a table of spectra")
        freq = _spectrum(group, "freq", raw.get("freq"))
        if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
            raise ModelError(f"{group}.freq must rise from above zero")
        density = {}
        for name in NOISE_SOURCES:
            values = _spectrum(group, name, raw.get(name))
            if values.size != freq.size:
                raise ModelError(f"{group}.{name} has {values.size} points against {freq.size} frequencies")
            if np.any(values < 0):
                raise ModelError(f"{group}.{name} is negative")
            density[name] = values
        transfer = {}
        for name in NB_TRANSFERS:
            values = _spectrum(group, name, raw.get(name))
            if values.size != freq.size:
                raise ModelError(f"{group}.{name} has {values.size} points against {freq.size} frequencies")
            transfer[name] = values
        unknown = sorted(set(raw) - set(NOISE_SOURCES) - set(NB_TRANSFERS) - {"freq"})
        if unknown:
            raise ModelError(f"{group} has unknown spectra {', '.join(unknown)}")
        return cls(freq, density, transfer)

    def _inside(self, freq):
        if np.min(freq) < self.freq[0] or np.max(freq) > self.freq[-1]:
            raise ModelError(f"noise asked from {np.min(freq):g} to {np.max(freq):g} Hz, "
                             f"outside the measured {self.freq[0]:g} to {self.freq[-1]:g} Hz")

    def at(self, name, freq):
        # log-log between points, a small floor keeps a zero point finite
        self._inside(freq)
        values = np.maximum(self.density[name], 1e-60)
        return np.exp(np.interp(np.log(freq), np.log(self.freq), np.log(values)))

    def gain(self, name, freq):
        # signed, so linear against log frequency
        self._inside(freq)
        return np.interp(np.log(freq), np.log(self.freq), self.transfer[name])


def _spectrum(group, name, raw):
    if raw is None:
        raise ModelError(f"{group} lacks {name}")
    try:
        values = np.asarray(raw, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{group}.{name} is not a list of numbers") from None
    if values.ndim != 1 or values.size < 2:
        raise ModelError(f"{group}.{name} is not a list of two numbers or more")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{group}.{name} holds a value that is not finite")
    return values


# the channel

NODES = ("in", "o1", "g", "vb11", "sink")


@dataclass(frozen=True)
class Channel:
    name: str
    input: InputStage
    postamp: PostAmp
    servo: Servo
    bench: Bench
    noise: Noise

    @property
    def ambient_a(self):
        return self.bench.ambient

    def admittance(self, s):
        # current leaving each node into the circuit per volt at each node; the post-amplifier
        # only loads o1
        stage, servo, bench = self.input, self.servo, self.bench
        y = np.zeros((s.size, len(NODES), len(NODES)), dtype=complex)
        IN, O1, G, VB11, SINK = range(len(NODES))

        y[:, IN, IN] = (stage.g_in + stage.g_ds11 + 1 / bench.r_pd
                        + (stage.c_in + bench.c_pd + bench.c_route_in) * s)
        y[:, IN, O1] = -(stage.g_m11 + stage.g_ds11) - stage.c_in_o1 * s
        y[:, IN, G] = stage.g_m11 - stage.c_in_g * s
        y[:, IN, SINK] = stage.g_m1

        y[:, O1, IN] = stage.g_m2 - stage.g_ds11 - stage.c_o1_in * s
        y[:, O1, O1] = (stage.g_o1 + stage.g_m11 + stage.g_ds11
                        + (stage.c_o1 + bench.c_route_o1 + self.postamp.c_o1) * s + servo.load(s))
        y[:, O1, G] = -stage.g_m11 - stage.c_o1_g * s

        y[:, G, IN] = -stage.c_g_in * s
        y[:, G, O1] = -stage.c_g_o1 * s
        y[:, G, G] = stage.g_m10 + stage.g_g + stage.c_g * s
        y[:, G, VB11] = -stage.g_m10 - stage.c_g_vb11 * s

        y[:, VB11, G] = -stage.g_m10 - stage.c_vb11_g * s
        y[:, VB11, VB11] = stage.g_m10 + stage.g_vb11 + (stage.c_vb11 + bench.c_route_vb11) * s

        for (row, column), value in stage.shares(s).items():
            y[:, NODES.index(row), NODES.index(column)] += value

        y[:, SINK, O1] = servo.transconductance(s)
        y[:, SINK, SINK] = servo.g_sink + (servo.c_i + stage.c_sink + bench.c_route_sink) * s
        return y

    def _to_out(self, freq):
        # out per unit current injected at each node
        freq = np.asarray(freq, dtype=float)
        s = 2j * math.pi * freq
        y = self.admittance(s)
        o1 = np.zeros((s.size, len(NODES), 1), dtype=complex)
        o1[:, NODES.index("o1"), 0] = 1
        row = np.linalg.solve(np.transpose(y, (0, 2, 1)), o1)[:, :, 0]
        return row * self.postamp.gain(s, self.bench.c_load)[:, None]

    def transimpedance(self, freq):
        # photocurrent flows into in
        return self._to_out(freq)[:, 0]

    def output_noise(self, freq):
        freq = np.asarray(freq, dtype=float)
        to_out = self._to_out(freq)
        node = {name: to_out[:, index] for index, name in enumerate(NODES)}
        noise = self.noise
        resistor = 4 * BOLTZMANN * (self.bench.temp + 273.15) / self.bench.r_pd
        nb = sum(node[port] * noise.gain(f"nb_{port}", freq) for port in ("in", "o1", "g", "vb11"))
        return (np.abs(node["in"]) ** 2 * (noise.at("in", freq) + resistor)
                + np.abs(node["o1"]) ** 2 * (noise.at("o1", freq) + noise.at("servo_o1", freq))
                + np.abs(node["in"] - node["o1"]) ** 2 * noise.at("m11", freq)
                + np.abs(node["g"]) ** 2 * noise.at("g", freq)
                + np.abs(node["g"] - node["vb11"]) ** 2 * noise.at("m10", freq)
                + np.abs(node["vb11"]) ** 2 * noise.at("vb11", freq)
                + np.abs(node["sink"]) ** 2 * noise.at("sink", freq)
                + np.abs(nb) ** 2 * noise.at("nb", freq)
                + noise.at("postamp", freq))

    def input_noise(self, freq):
        return self.output_noise(freq) / np.abs(self.transimpedance(freq)) ** 2

    def shot_noise(self):
        # photodiode shot noise of the ambient current, A2/Hz at in
        return 2 * CHARGE * self.bench.ambient

    def figures(self, freq=None):
        if freq is None:
            freq = np.logspace(5, 10, 401)
        z = self.transimpedance(freq)
        ref, ref_db = measure.midband(freq, z, MIDBAND_HZ)
        noise_freq = np.logspace(math.log10(NOISE_BAND_HZ[0]), math.log10(NOISE_BAND_HZ[1]), 201)
        noise = measure.noise_integral(noise_freq, np.sqrt(self.input_noise(noise_freq)), *NOISE_BAND_HZ)
        return {
            "gain_dbohm": ref_db,
            "bw_mhz": measure.bandwidth_3db(freq, z, ref, MIDBAND_HZ) / 1e6,
            "peak_db": measure.peaking_db(freq, z, ref, MIDBAND_HZ),
            "noise_na": noise * 1e9,
        }

    def ambient_shift(self, current=20e-6):
        # DC output shift for an ambient step, held by the servo's finite gain
        return float(np.real(self.transimpedance(np.array([1e-3]))[0]) * current)


def channel_from_raw(name, raw):
    if not isinstance(raw, dict):
        raise ModelError(f"case {name} is not a table")
    for group in ("input", "postamp", "servo", "bench", "noise"):
        if group not in raw:
            raise ModelError(f"case {name} lacks {group}")
    return Channel(
        name=name,
        input=build_part(InputStage, f"{name}.input", raw["input"]),
        postamp=build_part(PostAmp, f"{name}.postamp", raw["postamp"]),
        servo=build_part(Servo, f"{name}.servo", raw["servo"]),
        bench=build_part(Bench, f"{name}.bench", raw["bench"]),
        noise=Noise.from_raw(f"{name}.noise", raw["noise"]),
    )


def load(path):
    try:
        raw = json.loads(Path(path).read_text())
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not JSON: {error}") from None
    if not isinstance(raw, dict) or not isinstance(raw.get("cases"), dict):
        raise ModelError(f"{path} has no cases")
    # the near range is left out where its operating point was lost
    missing = [name for name in CASES if name not in raw["cases"] and name not in OPTIONAL_CASES]
    if missing:
        raise ModelError(f"{path} lacks the cases {', '.join(missing)}")
    return {name: channel_from_raw(name, raw["cases"][name]) for name in CASES if name in raw["cases"]}
