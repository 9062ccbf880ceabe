"""Table of figures by corner, from the values.csv files that signoff leaves."""

import argparse
import csv
import sys
import tomllib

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
        # a row with no conditions reads 'tt, 3sigma of 30 samples'
        corner = corner.rstrip(",")
        key = (row["row"], condition.replace("iload=", "iload ").strip(), row["unit"])
        table.setdefault(key, {}).setdefault(corner, []).append(rounded(row["value"]))
    return table


def cell_names(library, path):
    names = library.get("cells", [])
    if not isinstance(names, list) or not all(isinstance(name, str) and name for name in names):
        raise ValueError(f"{path}: [library] cells is not a list of cell names")
    return names


def text_key(table, key, path, where):
    value = table.get(key, "")
    if not isinstance(value, str):
        raise ValueError(f"{path}: {where} {key} is not a string")
    return value


def read_layouts(path):
    """Whether each cell of the configuration has a layout, in the order the configuration names them."""
    with open(path, "rb") as handle:
        try:
            config = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise ValueError(f"{path}: {error}") from None

    library = config.get("library", {})
    entries = config.get("cell", [])
    if not isinstance(library, dict) or not isinstance(entries, list) \
            or not all(isinstance(entry, dict) for entry in entries):
        raise ValueError(f"{path}: [library] or [[cell]] is not a table")

    # a [library] layout is every cell's default, with {cell} standing for the cell's name, and a
    # [[cell]] layout of "" takes that default away
    default = text_key(library, "layout", path, "[library]")
    layouts = {name: default.replace("{cell}", name) for name in cell_names(library, path)}
    for entry in entries:
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise ValueError(f"{path}: a [[cell]] has no name")
        if "layout" in entry:
            layouts[name] = text_key(entry, "layout", path, f"[[cell]] {name}")
        else:
            layouts.setdefault(name, default.replace("{cell}", name))
    if not layouts:
        raise ValueError(f"{path}: no cells")
    return {name: bool(layout) for name, layout in layouts.items()}


def view_text(layouts, schematic=False):
    extracted = [name for name, drawn in layouts.items() if drawn]
    plain = [name for name, drawn in layouts.items() if not drawn]
    if schematic or not extracted:
        return "schematic"
    parts = ["extracted " + " ".join(extracted)]
    if plain:
        parts.append("schematic " + " ".join(plain))
    return ", ".join(parts)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, one column each")
    parser.add_argument("--config", required=True, help="the signoff configuration that the run was made with")
    parser.add_argument("--schematic", action="store_true", help="the run was made with signoff sim --schematic")
    parser.add_argument("values", nargs="*", help="values.csv files of the run")
    args = parser.parse_args(arguments)
    corners = args.corners.split(",")

    try:
        table = pivot(read_rows(args.values))
        view = view_text(read_layouts(args.config), args.schematic)
    except (OSError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1

    print("| Row | Condition | " + " | ".join(corners) + " | Unit | View |")
    print("|---|---|" + "---|" * len(corners) + "---|---|")
    for (name, condition, unit), cells in table.items():
        values = [" to ".join(cells.get(corner, ["n/a"])) for corner in corners]
        print(f"| {name} | {condition} | " + " | ".join(values) + f" | {unit} | {view} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
