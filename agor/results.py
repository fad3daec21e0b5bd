import sys
import tomllib
from pathlib import Path

from agor.table import netlist_label, rows

# prints the README's results tables from a whole signoff run: the locked rows, or with --own
# the configuration's own rows


def source(spec, netlist):
    # a model row's figure is the model's, fed by block runs on the same netlists
    if spec["figure"].startswith("model."):
        return f"model, from block runs on the {netlist} core"
    return f"transistors, {netlist} core"


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    return " and ".join(parts) + f" {spec.get('unit', '')}".rstrip()


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    own = "--own" in args
    args = [arg for arg in args if arg != "--own"]
    run = Path(args[0] if args else "build/signoff/agor")
    limits_path = Path(args[1] if len(args) > 1 else "signoff/agor.limits.toml")
    config_path = Path(args[2] if len(args) > 2 else "signoff/agor.toml")
    label = netlist_label(config_path)
    specs = tomllib.loads((config_path if own else limits_path).read_text())["spec"]

    found = {}
    for row in rows([run]):
        found.setdefault(row["row"], []).append((row["where"], float(row["value"]), row["netlist"]))

    for spec in specs:
        runs = found.get(spec["name"])
        if not runs:
            print(f"| {spec['name']} | {limit_text(spec)} | not measured | | |")
            continue
        typical = [value for where, value, _ in runs if where == "tt"]
        low, high = spec.get("min"), spec.get("max")

        def excess(item):
            value = item[1]
            return max((low - value) if low is not None else -1e30, (value - high) if high is not None else -1e30)

        where, value, netlist = max(runs, key=excess)
        netlist = label or netlist
        if typical:
            shown = f"{typical[0]:.4g}"
        elif any("vdd=" in where for where, _, _ in runs):
            shown = "(supply ends only)"
        else:
            shown = "(samples only)"
        print(f"| {spec['name']} | {limit_text(spec)} | {shown} | {value:.4g} at {where} | {source(spec, netlist)} |")


if __name__ == "__main__":
    main()
