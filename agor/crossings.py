import argparse
import csv
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROW_JUDGED = re.compile(
    r"row (?P<row>\S+), (?P<verdict>met|missed)(?: on the (?P<netlist>[\w ]+?))?: "
    r"(?P<value>\S+)(?: (?P<unit>[^()]*?))? \((?P<limit>[^()]*)\) at (?P<where>[^;]+?)"
    r"(?:; (?P<spread>.*))?$")
ROW_UNMEASURED = re.compile(r"row (?P<row>\S+), not measured: (?P<reason>.*)$")
SPREAD = re.compile(r"(?P<count>\d+) values from \S+ to \S+(?:, (?P<outside>\d+) outside)?$")
LOG_POINTER = re.compile(r";? see \S+$")
NO_ROW = "(none)"


@dataclass
class Entry:
    corner: str
    bench: str
    figure: str
    result: str
    failed: bool
    crashed: bool = False


# configuration

def read_config(path, seen=None):
    # included files add up, as in signoff, and paths are relative to the project's root
    seen = set() if seen is None else seen
    path = Path(path)
    if path.resolve() in seen:
        raise ValueError(f"{path} is included twice")
    seen.add(path.resolve())
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: {error}") from None

    merged = {"corner": [], "spec": [], "cell": []}
    if "include" in data:
        included = read_config(data["include"], seen)
        for key in merged:
            merged[key] += included[key]
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


# one run's log

def _short(text):
    return LOG_POINTER.sub("", text.strip())


def _figure(row, figures):
    figure = figures.get(row)
    if figure is None:
        return row
    return f"{row} ({figure.partition('.')[2] or figure})"


def _values(folder):
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        return None
    with path.open(newline="") as handle:
        return list(csv.DictReader(handle))


def _judged(match, written):
    verdict, value, unit = match["verdict"], match["value"], (match["unit"] or "").strip()
    where = match["where"]
    shown = f"{value} {unit}".strip()
    if " sample " in where:
        sample = where.partition(" sample ")[2]
        spread = SPREAD.match(match["spread"] or "")
        if spread is None:
            return None
        shown += f" at sample {sample}"
        if spread["outside"]:
            shown += f", {spread['outside']} of {spread['count']} samples outside"
        else:
            shown += f", worst of {spread['count']} samples"
    if not any(item["row"] == match["row"] for item in written):
        return None
    return f"{verdict}, {shown} ({match['limit']})"


def read_run(runs, corner, bench, figures):
    log = runs / corner / f"{bench}.log"
    status = runs / corner / f"{bench}.status"
    folder = runs / corner / bench

    if not log.is_file() or not status.is_file():
        return [Entry(corner, bench, NO_ROW, "failed: the run left no log or no exit status", True, True)], set()
    text = log.read_text(errors="replace")
    try:
        code = int(status.read_text().strip())
    except ValueError:
        return [Entry(corner, bench, NO_ROW, "failed: the run left no exit status", True, True)], set()
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    written = _values(folder) or []
    netlists = {item["netlist"] for item in written}

    entries = []
    for line in lines:
        if not line.startswith("row "):
            continue
        judged = ROW_JUDGED.match(line)
        unmeasured = ROW_UNMEASURED.match(line)
        if judged:
            result = _judged(judged, written)
            if result is None:
                entries.append(Entry(corner, bench, _figure(judged["row"], figures),
                                     f"failed: line not read, or no value written: {line}", True, True))
                continue
            if judged["netlist"]:
                netlists.add(judged["netlist"])
            entries.append(Entry(corner, bench, _figure(judged["row"], figures), result,
                                 judged["verdict"] != "met"))
        elif unmeasured:
            entries.append(Entry(corner, bench, _figure(unmeasured["row"], figures),
                                 f"not measured: {_short(unmeasured['reason'])}", True, True))
        else:
            entries.append(Entry(corner, bench, NO_ROW, f"failed: line not read: {line}", True, True))

    # signoff sim exits 1 for a missed row, so only other exits, or no rows, mark a crash
    missed = any(entry.failed for entry in entries)
    if not entries or (code != 0 and not missed) or code not in (0, 1):
        last = next((line for line in reversed(lines) if not line.startswith("Not a sign-off")), "no output")
        entries.append(Entry(corner, bench, NO_ROW,
                             f"failed: signoff sim exited {code}, {_short(last)}", True, True))
    return entries, netlists


# document

def source_revision():
    # the netlist is whatever cells/ held when the runs were made, so the record names it
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        changed = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches", "signoff", "crossings"],
                                 capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "cells and benches of an unknown revision (git could not tell)"
    revision = f"cells and benches of commit {head.stdout.strip()}"
    if changed.stdout.strip():
        revision += ", with changes not yet committed"
    return revision


def _series(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def _cell(text):
    return text.replace("\\", "\\\\").replace("*", "\\*").replace("`", "\\`").replace("|", "\\|")


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        for index, item in enumerate(row):
            lines.append(f"   {'*' if index == 0 else ' '} - {_cell(str(item))}".rstrip())
    return lines


def _plain(number):
    return "" if number is None else f"{number:g}"


def _corner_rows(corners, defined):
    rows = []
    for name in corners:
        corner = defined.get(name)
        if corner is None:
            rows.append([name, "not in the configuration", "", "", ""])
            continue
        passives = corner.get("res", "nominal")
        if corner.get("cap", passives) != passives:
            passives = f"res {passives}, cap {corner['cap']}"
        rows.append([name, corner.get("process", ""), _plain(corner.get("vdd")), _plain(corner.get("temp")), passives])
    return rows


def describe_netlist(netlists, drawn):
    # signoff calls a run "schematic" while any block is undrawn, so the drawn blocks are named
    netlist = " and ".join(sorted(netlists)) if netlists else "unknown (no run wrote one)"
    if not drawn:
        return f"the {netlist} netlist"
    return (f"{_series(sorted(drawn))} from their extracted layouts and the other blocks from their "
            f"schematics, which signoff calls a {netlist} run,")


def write_document(path, config, corners, benches, defined, entries, netlists, revision, drawn=()):
    netlist = describe_netlist(netlists, drawn)
    failed = [entry for entry in entries if entry.failed]
    command = f"signoff sim {config} BENCH --corner CORNER"

    text = [
        "Crossings outside the specification's corners",
        "==============================================",
        "",
        "AGOR is judged in CI at the five corners of its specification (tt, ss_cold, ss_hot, "
        "ff_cold and ff_hot in signoff/agor.limits.toml). "
        "The corners below lie outside them. "
        "Four take the specification's process, temperature and passive corners to the other end "
        "of the supply range, and two skew the NMOS against the PMOS devices, cold and at the low "
        "supply. "
        "They were run once, by hand and outside CI, and are recorded here.",
        "",
        f"This file is generated by ``make crossings``, which runs ``{command}`` for each bench "
        f"and corner and then ``python3 -m agor.crossings`` on what those runs printed and wrote. "
        f"Every figure simulates {netlist} with the {revision}, the benches of "
        f"signoff/agor.toml and the corners of {config}. "
        "Edit the script or the configuration rather than this file.",
        "",
        "Corners",
        "-------",
        "",
        *list_table(["corner", "process", "vdd (V)", "temperature (C)", "resistors and capacitors"],
                     _corner_rows(corners, defined), [20, 10, 10, 15, 25]),
        "",
        "Results",
        "-------",
        "",
        f"The benches {_series(benches)} were run at each corner. "
        "The result is the verdict that signoff printed for each row of the specification, with "
        "the worst value and the row's limit. "
        "A row that samples mismatch gives its worst sample of the fixed seeds. "
        "A run that crashed or gave no value is listed as failed.",
        "",
        *list_table(["case", "bench", "figure", "result"],
                     [[entry.corner, entry.bench, entry.figure, entry.result] for entry in entries],
                     [16, 8, 30, 46]),
        "",
        "Failures",
        "--------",
        "",
    ]
    if failed:
        text.append(f"{len(failed)} of {len(entries)} entries missed their limit or failed:")
        text.append("")
        text += [f"- {_cell(entry.bench)} at {_cell(entry.corner)}: "
                 f"{_cell(entry.figure) if entry.figure != NO_ROW else 'the run itself'}" for entry in failed]
    else:
        text.append(f"Every one of the {len(entries)} entries met its limit.")
    Path(path).write_text("\n".join(text) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m agor.crossings",
                                     description="Write the table of the crossing corners from the runs of make crossings.")
    parser.add_argument("--config", required=True)
    parser.add_argument("--runs", required=True, help="folder holding CORNER/BENCH.log, .status and the run folders")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--benches", required=True)
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)

    corners, benches = args.corners.split(), args.benches.split()
    if not corners or not benches:
        parser.error("no corners or no benches given")
    try:
        config = read_config(args.config)
    except ValueError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    defined = {corner["name"]: corner for corner in config["corner"]}
    figures = {spec["name"]: spec["figure"] for spec in config["spec"]}

    entries, netlists = [], set()
    for corner in corners:
        for bench in benches:
            found, used = read_run(Path(args.runs), corner, bench, figures)
            entries += found
            netlists |= used

    drawn = [cell["name"] for cell in config["cell"] if cell.get("layout")]
    write_document(args.output, args.config, corners, benches, defined, entries, netlists, source_revision(), drawn)
    crashed = [entry for entry in entries if entry.crashed]
    missed = [entry for entry in entries if entry.failed and not entry.crashed]
    print(f"crossings: {len(entries)} entries, {len(missed)} missed, {len(crashed)} failed, "
          f"{args.output} written")
    for entry in crashed:
        print(f"crossings: {entry.corner} {entry.bench}: {entry.result}", file=sys.stderr)
    return 1 if crashed else 0


if __name__ == "__main__":
    sys.exit(main())
