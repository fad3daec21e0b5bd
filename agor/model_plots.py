import argparse
import dataclasses
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from agor import measure, model, snr
from agor.model_bench import SNR_SEED
from agor.post import read_wrdata

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
NETLIST = "extracted core"
SIZE = (5.5, 3.4)


def _folder(runs, corner):
    return Path(runs) / corner / "spec" / "model" / corner


def response_plot(runs, target, corner="tt"):
    folder = _folder(runs, corner)
    channels = model.load(folder / "model.json")
    fig, axis = plt.subplots(figsize=SIZE, dpi=100)
    ranges = (("hi", "high range", "C0"), ("lo", "low range", "C1"), ("near", "near range", "C2"))
    for name, label, colour in ranges:
        data = read_wrdata(folder / "transistors" / "ac" / f"ac_{name}.txt")
        axis.semilogx(data.scale, 20 * np.log10(np.abs(data.complex("v(out)"))), colour,
                      label=f"{label}, transistors")
        z = channels[name].transimpedance(data.scale)
        axis.semilogx(data.scale, 20 * np.log10(np.abs(z)), colour + "--", label=f"{label}, model")
    axis.set_xlim(1e5, 1e10)
    axis.set_ylim(20, 75)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("transimpedance (dBohm)")
    axis.set_title(f"model against the ac deck, {corner}, {NETLIST}", fontsize=10)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(target)
    plt.close(fig)


def noise_plot(runs, target, corner="tt"):
    folder = _folder(runs, corner)
    channels = model.load(folder / "model.json")
    data = read_wrdata(folder / "transistors" / "noise" / "noise.txt")
    hi, lit = channels["hi"], channels["hi_amb20"]

    # the noise deck sweeps from 1 kHz, below the model's grid
    inside = (data.scale >= hi.noise.freq[0]) & (data.scale <= hi.noise.freq[-1])
    freq = data.scale[inside]
    deck_density = data.real("inoise_spectrum")[inside]

    # the SNR's seeded record, referred to the input and averaged over bands of 1/20 decade
    result = snr.snr_db(lit, SNR_SEED)
    edges = np.logspace(6, np.log10(150e6), 45)
    centre, level = [], []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (result.freq >= low) & (result.freq < high)
        if inside.any():
            f = result.freq[inside]
            centre.append(np.sqrt(low * high))
            level.append(np.mean(result.periodogram[inside] / np.abs(lit.transimpedance(f)) ** 2))

    fig, axis = plt.subplots(figsize=SIZE, dpi=100)
    axis.loglog(freq, deck_density * 1e12, label=".noise, transistors, no ambient")
    axis.loglog(freq, np.sqrt(hi.input_noise(freq)) * 1e12, "--", label="model, no ambient")
    with_shot = np.sqrt(lit.input_noise(freq) + lit.shot_noise()) * 1e12
    axis.loglog(freq, with_shot, ":", label="model, 20 uA ambient with its shot noise")
    axis.loglog(centre, np.sqrt(level) * 1e12, ".", markersize=4, label="seeded record of the SNR run")
    axis.axvspan(1e6, 150e6, color="0.9", zorder=0)
    axis.set_xlim(1e6, 2e8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (pA/rtHz)")
    axis.set_title(f"high range, {corner}, {NETLIST}; band 1 to 150 MHz shaded", fontsize=10)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(target)
    plt.close(fig)


def with_photodiode(channel, capacitance):
    bench = dataclasses.replace(channel.bench, c_pd=capacitance)
    return dataclasses.replace(channel, bench=bench)


def photodiode_plot(runs, target):
    # prints the largest photodiode on the 10 fF grid that keeps each range's bandwidth limit
    capacitance = np.arange(50e-15, 1.0001e-12, 10e-15)
    freq = np.logspace(5, 10, 401)
    limits = {"hi": 150.0, "lo": 300.0}
    fig, axis = plt.subplots(figsize=SIZE, dpi=100)
    for corner in CORNERS:
        channels = model.load(_folder(runs, corner) / "model.json")
        for name, style in (("hi", "-"), ("lo", "--")):
            bandwidth = []
            for value in capacitance:
                z = with_photodiode(channels[name], value).transimpedance(freq)
                ref, _ = measure.midband(freq, z)
                bandwidth.append(measure.bandwidth_3db(freq, z, ref) / 1e6)
            kept = capacitance[np.array(bandwidth) >= limits[name]]
            largest = f"{kept.max() * 1e15:.0f} fF" if kept.size else "none"
            print(f"{corner} {name}: {limits[name]:.0f} MHz up to {largest} of photodiode")
            label = corner if name == "hi" else None
            colour = f"C{CORNERS.index(corner)}"
            axis.plot(capacitance * 1e15, bandwidth, colour + style, label=label)
    axis.set_xlabel("photodiode capacitance (fF)")
    axis.set_ylabel("-3 dB bandwidth (MHz)")
    axis.set_title(f"model, high range solid, low range dashed, {NETLIST}", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(target)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m agor.model_plots",
                                     description="Draw the model's curves from the runs of make model-runs.")
    parser.add_argument("--runs", default="build/model")
    parser.add_argument("--output", default="doc")
    args = parser.parse_args(argv)
    output = Path(args.output)
    try:
        response_plot(args.runs, output / "model_ac_tt.png")
        noise_plot(args.runs, output / "model_noise_tt.png")
        photodiode_plot(args.runs, output / "ds_photodiode.png")
    except (ValueError, OSError) as error:
        print(f"model plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
