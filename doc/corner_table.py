import csv
import math
import sys
import tomllib


class Refused(Exception):
    pass


def read_limits(path):
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except OSError as error:
        raise Refused(f"{path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise Refused(f"{path}: not TOML: {error}")
    corners = [corner.get("name") for corner in limits.get("corner", [])]
    if not corners or not all(isinstance(name, str) for name in corners):
        raise Refused(f"{path}: corner: no named corners")
    rows = []
    for index, row in enumerate(limits.get("spec", [])):
        name = row.get("name")
        if not isinstance(name, str):
            raise Refused(f"{path}: spec {index + 1}: no name")
        bounds = {key: row[key] for key in ("min", "max") if key in row}
        if len(bounds) != 1 or not all(isinstance(v, (int, float)) for v in bounds.values()):
            raise Refused(f"{path}: spec {name}: needs exactly one numeric min or max")
        sense, limit = next(iter(bounds.items()))
        rows.append({
            "name": name,
            "sense": sense,
            "limit": float(limit),
            "unit": row.get("unit", ""),
            "about": row.get("about", name),
            "stretch": bool(row.get("stretch", False)),
        })
    if not rows:
        raise Refused(f"{path}: spec: no rows")
    return corners, rows


def read_values(path, netlist):
    values = {}
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise Refused(f"{path}: {error.strerror}")
    with handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise Refused(f"{path}: line 1: not the header row,where,value,unit,netlist")
        for number, line in enumerate(reader, start=2):
            if len(line) != 5:
                raise Refused(f"{path}: line {number}: {len(line)} fields, expected 5")
            row, where, value, unit, kind = line
            if kind != netlist:
                raise Refused(f"{path}: line {number}: netlist is {kind}, expected {netlist}")
            try:
                number_value = float(value)
            except ValueError:
                raise Refused(f"{path}: line {number}: value of {row} at {where} is not a number: {value}")
            if not math.isfinite(number_value):
                raise Refused(f"{path}: line {number}: value of {row} at {where} is {value}")
            if (row, where) in values:
                raise Refused(f"{path}: line {number}: a second value of {row} at {where}")
            values[(row, where)] = (number_value, unit)
    return values


def margin(row, value):
    """Percent of the limit by which the value clears it, negative when it misses."""
    if row["sense"] == "max":
        return 100 * (row["limit"] - value) / row["limit"]
    return 100 * (value - row["limit"]) / row["limit"]


def lookup(values, path, row, where):
    found = values.get((row["name"], where))
    if found is None:
        raise Refused(f"{path}: no value of {row['name']} at {where}")
    value, unit = found
    if unit != row["unit"]:
        raise Refused(f"{path}: {row['name']} at {where} is in {unit}, the limits give {row['unit']}")
    return value


def wheres(path, values, row):
    found = [where for (name, where) in values if name == row["name"]]
    if not found:
        raise Refused(f"{path}: no value of {row['name']}")
    return found


def binding(corners, row, schematic, extracted, paths):
    bound = "at most" if row["sense"] == "max" else "at least"
    about = row["about"][0].upper() + row["about"][1:]
    lines = [f"### {row['name']}", "", f"{about}, {bound} {row['limit']:g} {row['unit']}.", ""]
    lines += ["| corner | schematic | extracted | margin |", "|---|---|---|---|"]
    for where in corners:
        before = lookup(schematic, paths[0], row, where)
        after = lookup(extracted, paths[1], row, where)
        lines.append(f"| {where} | {before:#.4g} | {after:#.4g} | {judged(row, after)} |")
    return lines + [""]


def judged(row, value):
    share = margin(row, value)
    return f"{share:.1f}%" if share >= 0 else f"{share:.1f}%, missed"


def stretch(rows, schematic, extracted, paths):
    lines = ["### Stretch rows", "", "| row | limit | where | schematic | extracted | margin |"]
    lines.append("|---|---|---|---|---|---|")
    for row in rows:
        bound = "at most" if row["sense"] == "max" else "at least"
        places = wheres(paths[1], extracted, row)
        after = {lookup(extracted, paths[1], row, where) for where in places}
        before = {lookup(schematic, paths[0], row, where) for where in places}
        # a figure that no corner bears on is repeated at every corner, and is printed once
        if len(places) > 1 and len(after) == 1 and len(before) == 1:
            places = ["every corner"]
        elif len(places) > 1:
            raise Refused(f"{paths[1]}: stretch row {row['name']} differs between corners")
        limit = f"{bound} {row['limit']:g} {row['unit']}"
        lines.append(
            f"| {row['name']} | {limit} | {places[0]} | {min(before):#.4g} | {min(after):#.4g} "
            f"| {judged(row, min(after))} |"
        )
    return lines + [""]


def table(corners, rows, schematic, extracted, paths):
    lines = []
    for row in rows:
        if not row["stretch"]:
            lines += binding(corners, row, schematic, extracted, paths)
    extras = [row for row in rows if row["stretch"]]
    if extras:
        lines += stretch(extras, schematic, extracted, paths)
    return "\n".join(lines)


def main(arguments):
    if len(arguments) != 3:
        print("usage: corner_table.py SCHEMATIC.csv EXTRACTED.csv LIMITS.toml", file=sys.stderr)
        return 2
    schematic_path, extracted_path, limits_path = arguments
    try:
        corners, rows = read_limits(limits_path)
        schematic = read_values(schematic_path, "schematic")
        extracted = read_values(extracted_path, "layout")
        print(table(corners, rows, schematic, extracted, (schematic_path, extracted_path)), end="")
    except Refused as error:
        print(f"corner_table.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
