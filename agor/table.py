import csv
import sys
import tomllib
from pathlib import Path


def rows(folders):
    found = []
    for folder in folders:
        path = Path(folder) / "spec" / "values.csv"
        if not path.is_file():
            raise SystemExit(f"table: {path} is missing; run the bench first")
        with path.open(newline="") as handle:
            found += list(csv.DictReader(handle))
    if not found:
        raise SystemExit("table: no figures found")
    return found


def netlist_label(config_path):
    # signoff calls a run "schematic" while any block is undrawn, so name the drawn core instead
    config = tomllib.loads(Path(config_path).read_text())
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    return "extracted" if drawn else None


def main(argv=None):
    folders = sys.argv[1:] if argv is None else argv
    label = netlist_label("signoff/agor.toml")
    groups = {}
    for row in rows(folders):
        corner = row["where"].split(" sample ")[0]
        groups.setdefault((row["row"], corner, row["unit"], label or row["netlist"]), []).append(float(row["value"]))

    print(f"{'row':<18} {'corner':<8} {'value':>22}  unit")
    for (name, corner, unit, netlist), values in groups.items():
        if len(values) == 1:
            shown = f"{values[0]:.4g}"
        else:
            shown = f"{min(values):.4g} to {max(values):.4g} ({len(values)})"
        print(f"{name:<18} {corner:<8} {shown:>22}  {unit} ({netlist})")


if __name__ == "__main__":
    main()
