"""Table of figures from the values.csv files that 'signoff sim' leaves."""

import csv
import sys


def main(paths):
    if not paths:
        print("no values.csv given", file=sys.stderr)
        return 1
    rows = []
    for path in paths:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
                print(f"{path}: not a values table", file=sys.stderr)
                return 1
            rows.extend(reader)
    if not rows:
        print("no figures in " + " ".join(paths), file=sys.stderr)
        return 1
    print("| Row | Where | Value | Unit | Netlist |")
    print("|---|---|---|---|---|")
    for row in sorted(rows, key=lambda r: (r["row"], r["where"])):
        print(f"| {row['row']} | {row['where']} | {row['value']} | {row['unit']} | {row['netlist']} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
