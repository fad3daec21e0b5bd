"""Single mutations of the small-signal model, each run against the model's tests.

Run by hand, never in CI:  python3 tests/mutations/model_mutations.py --output doc/model_mutations.rst
A mutation is caught when pytest fails on the mutated copy.
"""

import argparse
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TESTS = ["tests/test_model.py", "tests/test_snr.py", "tests/test_pulsetrain.py"]

# (name, file, text, replacement, what the slip does)
MUTATIONS = [
    ("r_g_without_g_g", "agor/model.py",
     "return 1 / (self.g_m10 + self.g_g)", "return 1 / self.g_m10",
     "R_G leaves out the gate node's own conductance"),
    ("z_f_without_r_g", "agor/model.py",
     "(self.r_g * self.c_g_o1 * s + 1)", "(self.c_g_o1 * s + 1)",
     "the active inductor's zero loses R_G"),
    ("m2n_sign", "agor/model.py",
     'entries["o1", "in"] = g_m2n * follow', 'entries["o1", "in"] = -g_m2n * follow',
     "M2n's transconductance with the wrong sign"),
    ("share_gate_sign", "agor/model.py",
     'channel = g_m * (own["o1"] - gate[column])', 'channel = g_m * (own["o1"] + gate[column])',
     "a share's gate voltage enters its channel current with the wrong sign"),
    ("share_gate_not_to_vb11", "agor/model.py",
     'entries["vb11", column] = a * (own["vb11"] - gate[column])', 'entries["vb11", column] = a * own["vb11"]',
     "a share's gate resistor draws no current from the gate"),
    ("follower_without_load", "agor/model.py",
     "(self.c_out + c_load) * s", "self.c_out * s",
     "the follower's pole without the load at out"),
    ("node_a_pole_in_rad", "agor/model.py",
     "1 + s / (2 * math.pi * self.f_a)", "1 + s / self.f_a",
     "the pole of node a in rad/s where its parameter is in Hz"),
    ("servo_sign", "agor/model.py",
     "return self.g_s / (1 + s / (2 * math.pi * self.f_s))", "return -self.g_s / (1 + s / (2 * math.pi * self.f_s))",
     "the servo's transconductance with the wrong sign"),
    ("servo_input_without_resistor", "agor/model.py",
     "return self.c_in * s / (1 + self.r_in * self.c_in * s)", "return self.c_in * s",
     "the servo's input capacitance straight on o1, without its resistor"),
    ("in_o1_without_g_ds11", "agor/model.py",
     "y[:, IN, O1] = -(stage.g_m11 + stage.g_ds11)", "y[:, IN, O1] = -stage.g_m11",
     "M11's output conductance left out of the entry from o1 to in"),
    ("m11_gate_sign", "agor/model.py",
     "y[:, IN, G] = stage.g_m11 - stage.c_in_g * s", "y[:, IN, G] = -stage.g_m11 - stage.c_in_g * s",
     "M11's gate enters the input current with the wrong sign"),
    ("g_m2_halved", "agor/model.py",
     "y[:, O1, IN] = stage.g_m2 - stage.g_ds11", "y[:, O1, IN] = 0.5 * stage.g_m2 - stage.g_ds11",
     "M2's transconductance halved"),
    ("vb11_without_route", "agor/model.py",
     "(stage.c_vb11 + bench.c_route_vb11) * s", "stage.c_vb11 * s",
     "vb11's route load left out"),
    ("c_i_doubled", "agor/model.py",
     "(servo.c_i + stage.c_sink + bench.c_route_sink) * s", "(2 * servo.c_i + stage.c_sink + bench.c_route_sink) * s",
     "the servo's integrating capacitor counted twice"),
    ("m11_noise_sum", "agor/model.py",
     'np.abs(node["in"] - node["o1"]) ** 2 * noise.at("m11", freq)', 'np.abs(node["in"] + node["o1"]) ** 2 * noise.at("m11", freq)',
     "M11's channel noise as if it flowed into both nodes"),
    ("m10_noise_at_g_only", "agor/model.py",
     'np.abs(node["g"] - node["vb11"]) ** 2 * noise.at("m10", freq)', 'np.abs(node["g"]) ** 2 * noise.at("m10", freq)',
     "M10's channel noise reaching g only"),
    ("resistor_noise_halved", "agor/model.py",
     "resistor = 4 * BOLTZMANN", "resistor = 2 * BOLTZMANN",
     "the photodiode resistor's thermal noise halved"),
    ("postamp_noise_doubled", "agor/model.py",
     '+ noise.at("postamp", freq))', '+ 2 * noise.at("postamp", freq))',
     "the post-amplifier's noise counted twice"),
    ("shot_noise_halved", "agor/model.py",
     "return 2 * CHARGE * self.bench.ambient", "return CHARGE * self.bench.ambient",
     "the ambient's shot noise halved"),
    ("nb_noise_not_squared", "agor/model.py",
     'np.abs(nb) ** 2 * noise.at("nb", freq)', 'np.abs(nb) * noise.at("nb", freq)',
     "the nb line's transfer taken in amplitude, not power"),
    ("ambient_shift_at_1khz", "agor/model.py",
     "self.transimpedance(np.array([1e-3]))", "self.transimpedance(np.array([1e3]))",
     "the ambient shift read at 1 kHz instead of near DC"),
    ("noise_interpolated_linearly", "agor/model.py",
     "np.interp(np.log(freq), np.log(self.freq), np.log(values))", "np.interp(freq, self.freq, np.log(values))",
     "noise densities interpolated against linear frequency"),
    ("bw_err_from_low_range", "agor/model_bench.py",
     '("bw_err_pct", 100 * (hi["bw_mhz"] / transistors["bw_hi_mhz"] - 1))',
     '("bw_err_pct", 100 * (lo["bw_mhz"] / transistors["bw_hi_mhz"] - 1))',
     "the bandwidth error taken from the low range's model"),
    ("share_g_m_from_drain", "agor/model_bench.py",
     'g_m = slow["in", "vb11"].real', 'g_m = -slow["in", "o1"].real',
     "a share's g_m read from the entry of its drain conductance"),
    ("share_parked_anywhere", "agor/model_bench.py",
     'drain = fast["in", "o1"] - (c_gd * s if PARKED[name] == "o1" else 0)', 'drain = fast["in", "o1"] - c_gd * s',
     "C_gd taken out of the entry from o1 to in for a share parked at vdd too"),
]


def run(mutation, workdir):
    name, path, text, replacement, _ = mutation
    target = workdir / path
    source = target.read_text()
    count = source.count(text)
    if count != 1:
        raise SystemExit(f"mutation {name}: the text occurs {count} times in {path}, not once")
    target.write_text(source.replace(text, replacement))
    try:
        result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider", *TESTS],
                                cwd=workdir, capture_output=True, text=True, timeout=600)
    finally:
        target.write_text(source)
    last = (result.stdout.strip().splitlines() or ["(no output)"])[-1]
    return result.returncode != 0, last


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--output", help="write the table as reStructuredText here")
    args = parser.parse_args(argv)
    with tempfile.TemporaryDirectory() as tmp:
        workdir = Path(tmp)
        for folder in ("agor", "tests"):
            shutil.copytree(ROOT / folder, workdir / folder,
                            ignore=shutil.ignore_patterns("__pycache__", "mutations"))
        baseline = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", *TESTS],
                                  cwd=workdir, capture_output=True, text=True, timeout=600)
        if baseline.returncode != 0:
            raise SystemExit("the model's tests fail without a mutation:\n" + baseline.stdout[-2000:])
        results = []
        for mutation in MUTATIONS:
            caught, last = run(mutation, workdir)
            results.append((mutation, caught, last))
            print(f"{mutation[0]}: {'caught' if caught else 'NOT CAUGHT'} ({last})", flush=True)
    caught = sum(1 for _, c, _ in results if c)
    summary = f"{caught} of {len(results)} mutations caught, {len(results) - caught} not caught"
    print(summary)
    if args.output:
        lines = [
            "Mutations of the model",
            "======================",
            "",
            "Generated by ``python3 tests/mutations/model_mutations.py --output doc/model_mutations.rst``;",
            "do not edit.  Each mutation is one textual change to a copy of agor/, run against",
            "pytest " + ", ".join(TESTS) + ".",
            "",
            summary + ".",
            "",
            ".. list-table::",
            "   :header-rows: 1",
            "",
            "   * - mutation",
            "     - file",
            "     - what the slip does",
            "     - result",
        ]
        for (name, path, _, _, what), was_caught, last in results:
            lines += [f"   * - {name}", f"     - {path}", f"     - {what}",
                      f"     - {'caught' if was_caught else 'not caught'} ({last})"]
        Path(args.output).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
