import argparse
import csv
import re
import statistics
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

from agor.table import netlist_label, rows

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
MARKER = re.compile(r"^<!-- table: (\w+) -->$")

# further characteristics from the datasheet runs: figure, parameter, unit
USER_FIGURES = (
    ("gain_lo_dbohm", "low-range midband transimpedance at 1 MHz (gain_lo)", "dBohm"),
    ("density_hi_10m_pa", "input-referred noise density at 10 MHz, high range (high-range sweep of the noise_lo deck)",
     "pA/rtHz"),
    ("density_hi_100m_pa", "input-referred noise density at 100 MHz, high range (high-range sweep of the noise_lo deck)",
     "pA/rtHz"),
    ("noise_lo_na", "input-referred noise, 1 MHz to 150 MHz, low range", "nA rms"),
    ("density_lo_10m_pa", "input-referred noise density at 10 MHz, low range", "pA/rtHz"),
    ("density_lo_100m_pa", "input-referred noise density at 100 MHz, low range", "pA/rtHz"),
    ("idd_hi_ma", "supply current, high range", "mA"),
    ("idd_lo_ma", "supply current, low range", "mA"),
    ("in_dc_hi_v", "DC level of in, the photodiode's bias, high range, 20 uA of ambient", "V"),
    ("in_dc_lo_v", "DC level of in, the photodiode's bias, low range, 20 uA of ambient", "V"),
    ("out_dc_hi_v", "output DC level, high range, 20 uA of ambient", "V"),
    ("out_dc_lo_v", "output DC level, low range, 20 uA of ambient", "V"),
    ("zout_hi_1m_ohm", "output impedance at 1 MHz, high range, with the 100 fF load", "Ohm"),
    ("zout_hi_100m_ohm", "output impedance at 100 MHz, high range, with the 100 fF load", "Ohm"),
    ("zout_lo_1m_ohm", "output impedance at 1 MHz, low range, with the 100 fF load", "Ohm"),
    ("zout_lo_100m_ohm", "output impedance at 100 MHz, low range, with the 100 fF load", "Ohm"),
    ("delay_hi_10m_ns", "group delay at 10 MHz, high range", "ns"),
    ("delay_hi_100m_ns", "group delay at 100 MHz, high range", "ns"),
    ("delay_lo_10m_ns", "group delay at 10 MHz, low range", "ns"),
    ("delay_lo_100m_ns", "group delay at 100 MHz, low range", "ns"),
    ("rise_hi_ns", "rise time, 10 % to 90 %, of a 2 uA step, high range", "ns"),
    ("rise_lo_ns", "rise time, 10 % to 90 %, of a 2 uA step, low range", "ns"),
    ("in_1db_hi_ua", "input pulse at which the pulse gain has moved 1 dB, high range", "uA"),
    ("in_1db_lo_ua", "input pulse at which the pulse gain has moved 1 dB, low range", "uA"),
    ("swing_hi_mv", "largest output pulse, high range", "mV"),
    ("swing_lo_mv", "largest output pulse, low range", "mV"),
    ("recovery_2mv_hi_ns", "recovery to within 2 mV after a 100 uA, 20 ns overload, high range", "ns"),
    ("recovery_1mv_hi_ns", "recovery to within 1 mV after a 100 uA, 20 ns overload, high range", "ns"),
    ("recovery_2mv_lo_ns", "recovery to within 2 mV after a 100 uA, 20 ns overload, low range", "ns"),
    ("recovery_1mv_lo_ns", "recovery to within 1 mV after a 100 uA, 20 ns overload, low range", "ns"),
    ("psr_hi_1m_db", "supply to output gain at 1 MHz, high range", "dB"),
    ("psr_hi_100m_db", "supply to output gain at 100 MHz, high range", "dB"),
    ("psr_lo_1m_db", "supply to output gain at 1 MHz, low range", "dB"),
    ("psr_lo_100m_db", "supply to output gain at 100 MHz, low range", "dB"),
    ("cutoff_hi_khz", "servo's low cut-off, high range", "kHz"),
    ("cutoff_lo_khz", "servo's low cut-off, low range", "kHz"),
    ("ambient_max_hi_ua", "ambient with the output still within 20 mV, high range", "uA"),
    ("ambient_max_lo_ua", "ambient with the output still within 20 mV, low range", "uA"),
    ("vth_range_rise_v", "range pin threshold, rising", "V"),
    ("vth_range_fall_v", "range pin threshold, falling", "V"),
    ("vth_near_rise_v", "near pin threshold, rising", "V"),
    ("vth_near_fall_v", "near pin threshold, falling", "V"),
    ("glitch_to_lo_mv", "largest output excursion, signed, in the 1 us after a change to the low range", "mV"),
    ("glitch_to_hi_mv", "largest output excursion, signed, in the 1 us after a change to the high range", "mV"),
)

# figures whose sweep ends at this value, where a reading is only a lower bound
SWEEP_ENDS = {"ambient_max_hi_ua": 100.0, "ambient_max_lo_ua": 100.0}
UNRUN = "to be filled from runs"

# model figures printed by the model bench, beside the transistors' own
MODEL_FIGURES = (
    ("bw_hi", "high-range bandwidth", "MHz"),
    ("bw_lo", "low-range bandwidth", "MHz"),
    ("bw_near", "near-range bandwidth", "MHz"),
    ("gain_hi", "high-range transimpedance", "dBohm"),
    ("gain_lo", "low-range transimpedance", "dBohm"),
    ("gain_near", "near-range transimpedance", "dBohm"),
    ("peak_hi", "high-range peaking", "dB"),
    ("peak_near", "near-range peaking", "dB"),
    ("noise_hi", "high-range noise, 1 to 150 MHz", "nA rms"),
    ("shift_hi", "output shift, 0 to 20 uA of ambient, high range", "mV"),
)
MODEL_UNITS = {"MHz": "mhz", "dBohm": "dbohm", "dB": "db", "nA rms": "na", "mV": "mv"}


class DatasheetError(ValueError):
    pass


def number(value):
    if value is None:
        return ""
    return f"{value:.4g}"


def run_date(path):
    stamp = datetime.fromtimestamp(Path(path).stat().st_mtime, timezone.utc)
    return stamp.strftime("%Y-%m-%d")


def markdown(header, body):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in body]
    return "\n".join(lines)


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts)


def spread(entries):
    # least, typical and greatest over corners and samples; typical is tt, or the median of its samples
    values = [value for _, value in entries]
    typical = [value for where, value in entries if where == "tt"]
    samples = [value for where, value in entries if where.startswith("tt sample")]
    if typical:
        middle = number(typical[0])
    elif samples:
        middle = number(statistics.median(samples)) + " (median of tt samples)"
    else:
        middle = ""
    return number(min(values)), middle, number(max(values))


def source_of(spec, label):
    if spec.get("figure", "").startswith("model."):
        return f"model, {label}"
    return label


def spec_table(specs, found, label, run):
    body = []
    for spec in specs:
        entries = found.get(spec["name"])
        if not entries:
            body.append([spec["name"], spec.get("about", ""), "", "not measured", "", spec.get("unit", ""),
                         limit_text(spec), "", run])
            continue
        least, typical, greatest = spread(entries)
        body.append([spec["name"], spec.get("about", ""), least, typical, greatest, spec.get("unit", ""),
                     limit_text(spec), source_of(spec, label), run])
    return markdown(["row", "parameter", "min", "typ", "max", "unit", "limit", "netlist", "run"], body)


def read_log_figures(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def model_table(models):
    header = ["figure", "unit"] + [f"{corner} model / transistors" for corner in CORNERS]
    figures = {}
    for corner in CORNERS:
        log = Path(models) / corner / "spec" / "model" / corner / "command.log"
        if not log.is_file():
            raise DatasheetError(f"no model run at {corner}: {log}")
        figures[corner] = read_log_figures(log)
    body = []
    for stem, parameter, unit in MODEL_FIGURES:
        name = f"{stem}_{MODEL_UNITS[unit]}"
        cells = []
        for corner in CORNERS:
            own = figures[corner].get(name)
            theirs = figures[corner].get(f"{stem}_transistors_{MODEL_UNITS[unit]}")
            if own is None or theirs is None:
                raise DatasheetError(f"model run at {corner} printed no {name} or its transistor figure")
            cells.append(f"{number(own)} / {number(theirs)}")
        body.append([parameter, unit] + cells)
    for name, parameter, unit in (("bw_err_pct", "model_bw: bandwidth error of the model, high range", "%"),
                                  ("bw_near_err_pct", "bandwidth error of the model, near range", "%"),
                                  ("snr_db", "model_snr (stretch row, gates nothing): 2 uA, 5 ns pulse on 20 uA of ambient, 1 to 150 MHz", "dB"),
                                  ("snr_full_db", "the same pulse's SNR at out, unfiltered", "dB")):
        cells = []
        for corner in CORNERS:
            if name not in figures[corner]:
                raise DatasheetError(f"model run at {corner} printed no {name}")
            cells.append(number(figures[corner][name]))
        body.append([parameter, unit] + cells)
    made = run_date(Path(models) / "tt" / "spec" / "model" / "tt" / "command.log")
    caption = f"From `make model-runs` on {made}, model bench on the extracted core."
    return caption + "\n\n" + markdown(header, body)


RANGE_NAMES = {"hi": "high", "lo": "low", "near": "near"}
RANGE_FIGURE = re.compile(r"(settle|glitch)_(\d+)_(hi|lo|near)_(hi|lo|near)_(us|mv)")


def range_table(run, stamp):
    # each change of the range bench over the corners and samples of the sign-off run
    logs = sorted((Path(run) / "spec" / "range").glob("*/post.log"))
    if not logs:
        raise DatasheetError(f"no range bench in {run}")
    changes = {}
    for log in logs:
        for name, value in read_log_figures(log).items():
            match = RANGE_FIGURE.fullmatch(name)
            if match:
                kind, number, before, after, _ = match.groups()
                key = (int(number), before, after)
                changes.setdefault(key, {"settle": [], "glitch": []})[kind].append(value)
    if not changes:
        raise DatasheetError(f"the range bench in {run} printed no change")
    body = []
    for (number, before, after), found in sorted(changes.items()):
        if len(found["settle"]) != len(logs) or len(found["glitch"]) != len(logs):
            raise DatasheetError(f"change {number} of the range bench is missing from some runs in {run}")
        settle = f"{min(found['settle']):.2f} to {max(found['settle']):.2f}"
        if max(found["settle"]) == 0:
            settle = "0 (never leaves 1 mV)"
        body.append([f"{RANGE_NAMES[before]} to {RANGE_NAMES[after]}",
                     f"{min(found['glitch']):.1f} to {max(found['glitch']):.1f}", settle])
    caption = (f"From the range bench of the {stamp}, extracted core, {len(logs)} runs "
               "(the five corners and their mismatch samples).")
    header = ["change", "largest excursion of out (mV)", "settling to within 1 mV (us)"]
    return caption + "\n\n" + markdown(header, body)


def bounded(entries, end):
    # a reading at the end of the sweep only says that the figure lies there or beyond
    values = [value for _, value, _, _ in entries]
    if min(values) >= end:
        return f"at least {number(end)}", "", ""
    least, typical, greatest = spread([(corner, value) for corner, value, _, _ in entries])
    at_end = f"at least {number(end)}"
    tt = [value for corner, value, _, _ in entries if corner == "tt"]
    if tt and tt[0] >= end:
        typical = at_end
    if max(values) >= end:
        greatest = at_end
    return least, typical, greatest


def user_table(path):
    found = {}
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            try:
                value = float(line["value"])
            except (KeyError, TypeError, ValueError):
                raise DatasheetError(f"{path}: unreadable line {line}") from None
            found.setdefault(line["figure"], []).append((line["corner"], value, line["netlist"], line["run"]))
    body = []
    for name, parameter, unit in USER_FIGURES:
        entries = found.get(name)
        if not entries:
            body.append([parameter, "", UNRUN, "", unit, "", ""])
            continue
        least, typical, greatest = spread([(corner, value) for corner, value, _, _ in entries])
        if name in SWEEP_ENDS:
            least, typical, greatest = bounded(entries, SWEEP_ENDS[name])
        corners = {corner for corner, _, _, _ in entries}
        missing = [corner for corner in CORNERS if corner not in corners]
        if missing:
            typical += f" (no run at {', '.join(missing)})"
        netlists = sorted({netlist for _, _, netlist, _ in entries})
        decks = sorted({Path(run).name for _, _, _, run in entries})
        runs = f"make datasheet-runs, {', '.join(decks)} deck, {run_date(path)}"
        body.append([parameter, least, typical, greatest, unit, ", ".join(netlists), runs])
    return markdown(["parameter", "min", "typ", "max", "unit", "netlist", "run"], body)


def build(args):
    run = Path(args.run)
    values = run / "spec" / "values.csv"
    if not values.is_file():
        raise DatasheetError(f"no {values}; run signoff run {args.config} first")
    label = "extracted core" if netlist_label(args.config) else "schematic"
    stamp = f"signoff run {args.config}, {run_date(values)}"

    found = {}
    for row in rows([run]):
        found.setdefault(row["row"], []).append((row["where"], float(row["value"])))
    limits = tomllib.loads(Path(args.limits).read_text())["spec"]
    own = tomllib.loads(Path(args.config).read_text()).get("spec", [])

    tables = {
        "specification": spec_table(limits, found, label, stamp),
        "own": spec_table(own, found, label, stamp),
        "model": model_table(args.models),
        "range": range_table(run, stamp),
        "further": user_table(args.user),
    }

    lines = [f"<!-- generated by python3 -m agor.datasheet from {args.template}; edit that file -->"]
    used = set()
    for line in Path(args.template).read_text().splitlines():
        match = MARKER.match(line.strip())
        if not match:
            lines.append(line)
            continue
        if match.group(1) not in tables:
            raise DatasheetError(f"{args.template}: unknown table {match.group(1)}")
        used.add(match.group(1))
        lines.append(tables[match.group(1)])
    unused = sorted(set(tables) - used)
    if unused:
        raise DatasheetError(f"{args.template} places no table {', '.join(unused)}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m agor.datasheet",
                                     description="Write the datasheet from its template and the recorded runs.")
    parser.add_argument("--run", default="build/signoff/agor")
    parser.add_argument("--config", default="signoff/agor.toml")
    parser.add_argument("--limits", default="signoff/agor.limits.toml")
    parser.add_argument("--models", default="build/model")
    parser.add_argument("--user", default="doc/datasheet_runs.csv")
    parser.add_argument("--template", default="doc/datasheet.in.md")
    parser.add_argument("--output", default="doc/datasheet.md")
    args = parser.parse_args(argv)
    try:
        text = build(args)
    except (DatasheetError, OSError, KeyError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
