import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from agor.post import read_wrdata

# draws the README's curves from the tt runs of `make` (signoff sim at tt)


NETLIST = "extracted core"


def ac_plot(folder, target):
    fig, axis = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for name, label in (("hi", "high range"), ("lo", "low range")):
        data = read_wrdata(Path(folder) / f"ac_{name}.txt")
        axis.semilogx(data.scale, 20 * np.log10(np.abs(data.complex("v(out)"))), label=label)
    axis.set_xlim(1e5, 1e10)
    axis.set_ylim(20, 75)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("transimpedance (dBohm)")
    axis.set_title(f"AGOR at tt, {NETLIST}, ac bench")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    fig.tight_layout()
    fig.savefig(target)
    plt.close(fig)


def pulse_plot(folder, target):
    data = read_wrdata(Path(folder) / "pulse.txt")
    time = data.scale
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=100, sharex=True)
    top.plot(time * 1e6, data.real("v(out)"), linewidth=0.8)
    top.set_ylabel("out (V)")
    top.set_title(f"AGOR at tt, {NETLIST}, pulse bench")
    bottom.plot(time * 1e6, data.real("i(vpd)") * 1e6, linewidth=0.8, label="photodiode pulse (uA)")
    bottom.plot(time * 1e6, data.real("v(range)") * 10, linewidth=0.8, label="range pin (V x 10)")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=8)
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(target)
    plt.close(fig)


def range_plot(folder, target):
    # both changes of the range bench overlaid, each against the level it settles to
    data = read_wrdata(Path(folder) / "range.txt")
    time = data.scale * 1e6
    out = data.real("v(out)")
    fig, axis = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for change, stop, label in ((2.0, 22.0, "to the low range"), (22.0, 42.0, "back to the high range")):
        inside = (time >= change - 0.5) & (time <= change + 10.0)
        settled = np.mean(out[(time > stop - 0.4) & (time <= stop)])
        axis.plot(time[inside] - change, 1e3 * (out[inside] - settled), linewidth=0.8, label=label)
    axis.axhspan(-1, 1, color="grey", alpha=0.2, label="1 mV band")
    axis.set_ylim(-8, 8)
    axis.set_xlabel("time from the range change (us)")
    axis.set_ylabel("out - settled level (mV)")
    axis.set_title(f"AGOR at tt, {NETLIST}, range bench")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(target)
    plt.close(fig)


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    build = Path(args[0] if args else "build/signoff")
    ac_plot(build / "agor.sim.ac/spec/ac/tt", "doc/ac_tt.png")
    pulse_plot(build / "agor.sim.pulse/spec/pulse/tt", "doc/pulse_tt.png")
    range_plot(build / "agor.sim.range/spec/range/tt", "doc/range_tt.png")


if __name__ == "__main__":
    main()
