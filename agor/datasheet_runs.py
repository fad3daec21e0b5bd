import argparse
import csv
import re
import sys
from dataclasses import dataclass
from pathlib import Path

FIGURES = {
    "psrr": (("psr_hi_1m_db", "dB"), ("psr_hi_100m_db", "dB"), ("psr_lo_1m_db", "dB"), ("psr_lo_100m_db", "dB")),
    "lowcut": (("cutoff_hi_khz", "kHz"), ("cutoff_lo_khz", "kHz")),
    "swing": (("out_dc_hi_v", "V"), ("in_1db_hi_ua", "uA"), ("swing_hi_mv", "mV"),
              ("out_dc_lo_v", "V"), ("in_1db_lo_ua", "uA"), ("swing_lo_mv", "mV")),
    "overload": (("recovery_2mv_hi_ns", "ns"), ("recovery_1mv_hi_ns", "ns"),
                 ("recovery_2mv_lo_ns", "ns"), ("recovery_1mv_lo_ns", "ns")),
    "noise_lo": (("noise_lo_na", "nA rms"), ("density_lo_10m_pa", "pA/rtHz"), ("density_lo_100m_pa", "pA/rtHz"),
                 ("density_hi_10m_pa", "pA/rtHz"), ("density_hi_100m_pa", "pA/rtHz")),
    "supply": (("idd_lo_ma", "mA"), ("idd", "A"), ("idd_near_ma", "mA"), ("iddn", "A")),
    "supply_hi": (("idd_hi_ma", "mA"),),
    "ambient_max": (("ambient_max_hi_ua", "uA"), ("ambient_max_lo_ua", "uA")),
    "in_dc": (("in_dc_hi_v", "V"), ("in_dc_lo_v", "V")),
    "thresholds": (("vth_range_rise_v", "V"), ("vth_range_fall_v", "V"),
                   ("vth_near_rise_v", "V"), ("vth_near_fall_v", "V")),
    "gain_lo": (("gain_lo_dbohm", "dBohm"),),
    "delay": (("delay_hi_10m_ns", "ns"), ("delay_hi_100m_ns", "ns"), ("rise_hi_ns", "ns"),
              ("delay_lo_10m_ns", "ns"), ("delay_lo_100m_ns", "ns"), ("rise_lo_ns", "ns")),
    "zout": (("zout_hi_1m_ohm", "Ohm"), ("zout_hi_100m_ohm", "Ohm"),
             ("zout_lo_1m_ohm", "Ohm"), ("zout_lo_100m_ohm", "Ohm")),
    "glitch": (("glitch_to_lo_mv", "mV"), ("glitch_to_hi_mv", "mV")),
}
EXTRACTED = "extracted core"
UNDRAWN = {"agor_servo", "agor_bias", "agor_comparator"}
DRAWN = {"agor_input", "agor_postamp"}
SCHEMATIC_OF = re.compile(r"Schematic of ([\w, ]+?); runs in ")
ROW_MISSED = re.compile(r"row (\S+), missed")
ROW_UNMEASURED = re.compile(r"row (\S+), not measured")
COLUMNS = ("figure", "corner", "value", "unit", "netlist", "run")


@dataclass
class Run:
    corner: str
    bench: str
    folder: Path
    code: int | None
    figures: dict
    netlist: str
    last: str
    notes: list
    missed: list
    unmeasured: list


def netlist_of(text):
    # signoff names the blocks it took from their schematics; agor_servo, agor_bias and agor_comparator are not drawn
    match = SCHEMATIC_OF.search(text)
    if match is None:
        return EXTRACTED
    cells = {cell.strip() for cell in match.group(1).split(",") if cell.strip()}
    if cells <= UNDRAWN:
        return EXTRACTED
    if DRAWN <= cells:
        return "schematic"
    return f"schematic of {', '.join(sorted(cells))}"


def figures_of(text, bench, corner):
    # the line "BENCH CORNER: name=value, ..." holds what the deck and its post script printed
    prefix = f"{bench} {corner}: "
    figures = {}
    for line in text.splitlines():
        if not line.startswith(prefix):
            continue
        for item in line[len(prefix):].split(", "):
            name, equals, value = item.partition("=")
            if not equals:
                continue
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                continue
    return figures


def notes_of(folder, bench, corner):
    path = folder / "spec" / bench / corner / "post.log"
    if not path.is_file():
        return []
    names = {name for name, _ in FIGURES.get(bench, ())}
    notes = []
    for line in path.read_text(errors="replace").splitlines():
        name, colon, text = line.partition(": ")
        if colon and name in names:
            notes.append((name, text.strip()))
    return notes


def read_run(runs, corner, bench):
    folder = runs / corner / bench
    log, status = runs / corner / f"{bench}.log", runs / corner / f"{bench}.status"
    text = log.read_text(errors="replace") if log.is_file() else ""
    try:
        code = int(status.read_text().strip()) if status.is_file() else None
    except ValueError:
        code = None
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    last = next((line for line in reversed(lines) if not line.startswith("Not a sign-off")), "no output")
    missed = [match.group(1) for match in map(ROW_MISSED.match, lines) if match]
    unmeasured = [match.group(1) for match in map(ROW_UNMEASURED.match, lines) if match]
    return Run(corner, bench, folder, code, figures_of(text, bench, corner), netlist_of(text), last,
               notes_of(folder, bench, corner), missed, unmeasured)


def collect(runs, corners, benches, curves):
    rows, failures, notes = [], [], []
    for corner in corners:
        for bench in benches + curves:
            run = read_run(runs, corner, bench)
            where = f"{bench} at {corner}"
            # signoff sim exits 1 for a missed row, and judges a row limited to tt at every corner,
            # so a run that printed only missed rows is complete
            if run.code is None:
                failures.append(f"{where}: the run left no log or no exit status")
            elif run.code == 1 and run.missed and not run.unmeasured:
                notes.append(f"{where}: completed, with rows missed at this corner ({', '.join(run.missed)})")
            elif run.code != 0:
                failures.append(f"{where}: signoff sim exited {run.code}, {run.last}")
            if bench in curves:
                continue
            expected = dict(FIGURES[bench])
            for name, unit in FIGURES[bench]:
                if name not in run.figures:
                    failures.append(f"{where}: no {name} was printed")
                    continue
                rows.append({"figure": name, "corner": corner, "value": f"{run.figures[name]:.5g}", "unit": unit,
                             "netlist": run.netlist, "run": str(run.folder)})
            for name in sorted(set(run.figures) - set(expected)):
                failures.append(f"{where}: {name} is printed but has no unit here")
            notes += [f"{name} at {corner}: {text}" for name, text in run.notes]
    return rows, failures, notes


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m agor.datasheet_runs",
                                     description="Write the table of the datasheet figures from the runs of make datasheet-runs.")
    parser.add_argument("--runs", required=True, help="folder holding CORNER/BENCH.log, .status and the run folders")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--benches", required=True, help="datasheet benches, whose figures go in the table")
    parser.add_argument("--curves", default="", help="benches run only for their curves")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)

    corners, benches, curves = args.corners.split(), args.benches.split(), args.curves.split()
    if not corners or not benches:
        parser.error("no corners or no benches given")
    unknown = [bench for bench in benches if bench not in FIGURES]
    if unknown:
        parser.error(f"no figures are known for {', '.join(unknown)}")

    rows, failures, notes = collect(Path(args.runs), corners, benches, curves)
    write_table(args.output, rows)
    print(f"datasheet_runs: {args.output} generated by python3 -m agor.datasheet_runs from the runs in {args.runs} "
          f"({len(rows)} figures, {len(failures)} failures); rerun make datasheet-runs rather than edit it")
    for note in notes:
        print(f"datasheet_runs: {note}")
    for failure in failures:
        print(f"datasheet_runs: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
