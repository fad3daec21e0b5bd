import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from agor import post
from agor.post import range_changes, read_wrdata

# draws the README's curves from the tt runs of `make` (signoff sim at tt)


NETLIST = "extracted core"


def range_curves(folder, stem, target, ylabel, title, xlim, ylim=None, marks=()):
    # out's AC response in every range, one file per range
    fig, axis = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for name, label in (("hi", "high range"), ("lo", "low range"), ("near", "near range")):
        data = read_wrdata(Path(folder) / f"{stem}_{name}.txt")
        axis.semilogx(data.scale, 20 * np.log10(np.abs(data.complex("v(out)"))), label=label)
    for draw in marks:
        draw(axis)
    axis.set_xlim(*xlim)
    if ylim:
        axis.set_ylim(*ylim)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel(ylabel)
    axis.set_title(f"AGOR at tt, {NETLIST}, {title}")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(target)
    plt.close(fig)


def ac_plot(folder, target):
    range_curves(folder, "ac", target, "transimpedance (dBohm)", "ac bench", (1e5, 1e10), (20, 75))


def psrr_plot(folder, target):
    marks = (
        lambda axis: axis.axhline(-30, color="grey", linestyle="--", linewidth=0.8, label="limit to 10 MHz"),
        lambda axis: axis.plot([1e8], [-20], marker="v", color="grey", linestyle="none", label="limit at 100 MHz"),
    )
    range_curves(folder, "psrr", target, "out per volt of supply (dB)", "psrr bench", (1e3, 1e9), marks=marks)


def pulse_plot(folder, target):
    data = read_wrdata(Path(folder) / "pulse.txt")
    time = data.scale
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=100, sharex=True)
    top.plot(time * 1e6, data.real("v(out)"), linewidth=0.8)
    top.set_ylabel("out (V)")
    top.set_title(f"AGOR at tt, {NETLIST}, pulse bench")
    bottom.plot(time * 1e6, data.real("i(vpd)") * 1e6, linewidth=0.8, label="photodiode pulse (uA)")
    bottom.plot(time * 1e6, data.real("v(range)") * 10, linewidth=0.8, label="range pin (V x 10)")
    bottom.plot(time * 1e6, data.real("v(near)") * 20, linewidth=0.8, label="near pin (V x 20)")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=8)
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(target)
    plt.close(fig)


def stop_plot(folder, target):
    # the comparator's leading edge and time over threshold against the pulse's amplitude
    figures = {}
    for line in post.run("cmp", folder):
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    amplitudes, delays, widths = [], [], []
    for name, value in figures.items():
        if name.startswith("delay_") and name.endswith("u_ns"):
            label = name[len("delay_"):-len("u_ns")]
            amplitudes.append(float(label.replace("p", ".")))
            delays.append(value)
            widths.append(figures[f"tot_{label}u_ns"])
    if not amplitudes:
        raise ValueError(f"{folder}: the cmp post gave no delay for the sweep")
    order = np.argsort(amplitudes)
    amplitudes, delays, widths = (np.array(values)[order] for values in (amplitudes, delays, widths))
    fig, axis = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    axis.semilogx(amplitudes, delays, marker="o", label="delay, photocurrent 50 % to stop 50 %")
    axis.semilogx(amplitudes, widths, marker="s", label="time over threshold (stop's width)")
    axis.set_xlabel("pulse amplitude (uA), 5 ns, high range")
    axis.set_ylabel("time (ns)")
    axis.set_title(f"AGOR at tt, {NETLIST}, cmp bench, 3 mV code")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(target)
    plt.close(fig)


RANGE_NAMES = {"hi": "high", "lo": "low", "near": "near"}


def range_plot(folder, target):
    # the changes of the range bench overlaid, each against out at the time its settling is judged
    data = read_wrdata(Path(folder) / "range.txt")
    time = data.scale
    out = data.real("v(out)")
    fig, axis = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for start, reference, name in range_changes(time, [data.real("v(range)"), data.real("v(near)")]):
        _, before, after = name.split("_")
        inside = (time >= start - 0.5e-6) & (time <= start + 8e-6)
        settled = np.interp(reference, time, out)
        label = f"{RANGE_NAMES[before]} to {RANGE_NAMES[after]}"
        axis.plot((time[inside] - start) * 1e6, 1e3 * (out[inside] - settled), linewidth=0.8, label=label)
    axis.axhspan(-1, 1, color="grey", alpha=0.2, label="1 mV band")
    axis.set_ylim(-8, 8)
    axis.set_xlabel("time from the change (us)")
    axis.set_ylabel("out - level 50 us later (mV)")
    axis.set_title(f"AGOR at tt, {NETLIST}, range bench, 20 uA ambient")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(target)
    plt.close(fig)


def main(argv=None):
    # a folder of tt runs from `make` (build/signoff), or the spec folder of a whole sign-off run
    args = sys.argv[1:] if argv is None else argv
    build = Path(args[0] if args else "build/signoff")

    def tt(bench):
        whole = build / bench / "tt"
        return whole if whole.is_dir() else build / f"agor.sim.{bench}/spec/{bench}/tt"

    ac_plot(tt("ac"), "doc/ac_tt.png")
    pulse_plot(tt("pulse"), "doc/pulse_tt.png")
    range_plot(tt("range"), "doc/range_tt.png")
    psrr_plot(tt("psrr"), "doc/psrr_tt.png")
    stop_plot(tt("cmp"), "doc/stop_tt.png")


if __name__ == "__main__":
    main()
