import csv
import sys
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


def main(argv=None):
    folders = sys.argv[1:] if argv is None else argv
    table = rows(folders)
    print(f"{'row':<14} {'corner':<8} {'value':>12}  unit")
    for row in table:
        print(f"{row['row']:<14} {row['where']:<8} {float(row['value']):>12.4g}  {row['unit']}  ({row['netlist']})")


if __name__ == "__main__":
    main()
