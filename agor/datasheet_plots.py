import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from agor.datasheet_post import RECOVERY_BANDS_V
from agor.datasheet_runs import read_run
from agor.post import PostError, read_wrdata

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
RANGES = (("hi", "high range"), ("lo", "low range"))
SIZE = (5.5, 3.5)
DPI = 100


class Runs:
    def __init__(self, root):
        self.root = Path(root)

    def folder(self, bench, corner):
        return self.root / corner / bench / "spec" / bench / corner

    def read(self, bench, corner, name):
        return read_wrdata(self.folder(bench, corner) / name)

    def netlist(self, bench, corner):
        return read_run(self.root, corner, bench).netlist


def _figure():
    return plt.subplots(figsize=SIZE, dpi=DPI)


def _finish(fig, axis, title, target, legend=True):
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    if legend:
        axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(target)
    plt.close(fig)


def _pulse_edges(time, current):
    moving = np.nonzero(np.abs(current - current[0]) > 0.5 * np.max(np.abs(current - current[0])))[0]
    if moving.size == 0:
        raise PostError("the record holds no pulse")
    return float(time[moving[0]]), float(time[moving[-1]])


# curves

def ac_plot(runs, target):
    fig, axis = _figure()
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    netlists = set()
    for colour, corner in zip(colours, CORNERS):
        for (name, label), style in zip(RANGES, ("-", "--")):
            data = runs.read("ac", corner, f"ac_{name}.txt")
            magnitude = 20 * np.log10(np.abs(data.complex("v(out)")))
            axis.semilogx(data.scale, magnitude, style, color=colour, linewidth=0.8,
                          label=corner if name == "hi" else None)
        netlists.add(runs.netlist("ac", corner))
    axis.set_xlim(1e5, 1e10)
    axis.set_ylim(20, 75)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("transimpedance (dBohm)")
    axis.text(2e5, 24, "solid: high range, dashed: low range", fontsize=7)
    _finish(fig, axis, f"ac bench, five corners, {', '.join(sorted(netlists))}", target)


def noise_plot(runs, target, corner="tt"):
    fig, axis = _figure()
    sources = (("noise", "noise.txt", "high range (noise bench)"),
               ("noise_lo", "noise_lo.txt", "low range (noise_lo bench)"))
    netlists = set()
    for bench, name, label in sources:
        data = runs.read(bench, corner, name)
        axis.loglog(data.scale, data.real("inoise_spectrum") * 1e12, linewidth=0.9, label=label)
        netlists.add(runs.netlist(bench, corner))
    axis.axvspan(1e6, 150e6, color="grey", alpha=0.1, label="noise band")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (pA/rtHz)")
    _finish(fig, axis, f"noise and noise_lo benches at {corner}, {', '.join(sorted(netlists))}", target)


def pulse_plot(runs, target, corner="tt"):
    # the first 5 uA pulse of each range, against its own start
    data = runs.read("pulse", corner, "pulse.txt")
    time, out = data.scale, data.real("v(out)")
    current, level = data.real("i(vpd)"), data.real("v(range)")
    fig, axis = _figure()
    for (name, label), low_range in zip(RANGES, (False, True)):
        pin = level > 0.5 * np.max(level)
        ordinary = (np.abs(current) > 1e-6) & (np.abs(current) < 20e-6) & (pin == low_range)
        if not ordinary.any():
            raise PostError(f"pulse.txt holds no 5 uA pulse in the {label}")
        start = float(time[np.nonzero(ordinary)[0][0]])
        inside = (time >= start - 10e-9) & (time <= start + 60e-9)
        base = np.interp(start - 2e-9, time, out)
        axis.plot((time[inside] - start) * 1e9, (out[inside] - base) * 1e3, linewidth=0.9,
                  label=f"{label}, 5 uA")
    axis.set_xlabel("time from the pulse's start (ns)")
    axis.set_ylabel("out - level before (mV)")
    _finish(fig, axis, f"pulse bench at {corner}, {runs.netlist('pulse', corner)}", target)


def range_plot(runs, target, corner="tt"):
    data = runs.read("range", corner, "range.txt")
    time, out, level = data.scale * 1e6, data.real("v(out)"), data.real("v(range)")
    fig, axis = _figure()
    start = np.interp(1.5, time, out)
    axis.plot(time, (out - start) * 1e3, linewidth=0.8, label="out")
    pin = axis.twinx()
    pin.plot(time, level, color="grey", linewidth=0.8, label="range pin")
    pin.set_ylabel("range pin (V)")
    pin.set_ylim(-0.2, 4)
    axis.axhspan(-1, 1, color="grey", alpha=0.15, label="1 mV band")
    axis.set_ylim(-8, 8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("out - level at 1.5 us (mV)")
    lines = axis.get_legend_handles_labels()
    others = pin.get_legend_handles_labels()
    axis.legend(lines[0] + others[0], lines[1] + others[1], fontsize=7, loc="lower right")
    _finish(fig, axis, f"range bench at {corner}, 20 uA ambient, {runs.netlist('range', corner)}", target,
            legend=False)


def overload_plot(runs, target, corner="tt"):
    fig, axis = _figure()
    for name, label in RANGES:
        data = runs.read("overload", corner, f"overload_{name}.txt")
        time, out = data.scale, data.real("v(out)")
        start, end = _pulse_edges(time, data.real("i(vpd)"))
        base = np.interp(start - 2e-9, time, out)
        inside = time >= start - 50e-9
        axis.plot((time[inside] - end) * 1e6, (out[inside] - base) * 1e3, linewidth=0.9, label=label)
    for band, _ in RECOVERY_BANDS_V:
        axis.axhspan(-band * 1e3, band * 1e3, color="grey", alpha=0.12, label=f"{band * 1e3:g} mV band")
    axis.set_ylim(-4, 4)
    axis.set_xlim(-0.1, 3)
    axis.set_xlabel("time from the pulse's end (us)")
    axis.set_ylabel("out - level before (mV)")
    _finish(fig, axis, f"overload bench at {corner}, 100 uA for 20 ns, {runs.netlist('overload', corner)}", target)


def startup_plot(runs, target, corner="tt"):
    fig, axis = _figure()
    for name, label in RANGES:
        data = runs.read("startup", corner, f"startup_{name}.txt")
        axis.plot(data.scale * 1e6, data.real("v(out)"), linewidth=0.9, label=label)
    axis.plot([0, 10, 400], [0, 1.8, 1.8], color="grey", linewidth=0.8, linestyle=":", label="vdd at tt")
    axis.set_xlim(0, 150)
    axis.set_xlabel("time from the supply ramp's start (us)")
    axis.set_ylabel("out (V)")
    _finish(fig, axis, f"startup bench at {corner}, {runs.netlist('startup', corner)}", target)


PLOTS = {
    "ds_ac.png": ac_plot,
    "ds_noise.png": noise_plot,
    "ds_pulse.png": pulse_plot,
    "ds_range.png": range_plot,
    "ds_overload.png": overload_plot,
    "ds_startup.png": startup_plot,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m agor.datasheet_plots",
                                     description="Draw the datasheet's curves from the runs of make datasheet-runs.")
    parser.add_argument("--runs", default="build/datasheet")
    parser.add_argument("--output", default="doc")
    args = parser.parse_args(argv)

    runs = Runs(args.runs)
    failed = 0
    for name, plot in PLOTS.items():
        try:
            plot(runs, Path(args.output) / name)
        except (PostError, ValueError) as error:
            print(f"datasheet_plots: {name}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
