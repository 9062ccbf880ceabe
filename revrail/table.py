"""Table of figures by corner, from the values.csv files that signoff leaves."""

import csv
import sys

CORNERS = ["tt", "ss_cold", "ff_hot"]


def rounded(text):
    try:
        return f"{float(text):.4g}"
    except ValueError:
        return text


def read_rows(paths):
    rows = []
    for path in paths:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
                raise ValueError(f"{path}: not a values table")
            rows.extend(reader)
    if not rows:
        raise ValueError("no figures in " + " ".join(paths))
    return rows


def pivot(rows):
    """Rows keyed by (row, condition), one cell a corner; repeated values (mismatch bounds) join with ' to '."""
    table = {}
    for row in rows:
        corner, _, condition = row["where"].partition(" ")
        key = (row["row"], condition.replace("iload=", "iload ").strip(), row["unit"], row["netlist"])
        table.setdefault(key, {}).setdefault(corner, []).append(rounded(row["value"]))
    return table


def main(arguments):
    corners = CORNERS
    if arguments[:1] == ["--corners"]:
        corners = arguments[1].split(",")
        arguments = arguments[2:]
    try:
        table = pivot(read_rows(arguments))
    except (OSError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1
    print("| Row | Condition | " + " | ".join(corners) + " | Unit | Netlist |")
    print("|---|---|" + "---|" * len(corners) + "---|---|")
    for (name, condition, unit, netlist), cells in table.items():
        values = [" to ".join(cells.get(corner, ["n/a"])) for corner in corners]
        print(f"| {name} | {condition} | " + " | ".join(values) + f" | {unit} | {netlist} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
