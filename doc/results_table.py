"""Results table of the README, from the spec/values.csv that `signoff run` leaves for each
configuration: one line a row, in the order of the configurations' rows, with its limit, the
view that it simulates and its figure at each corner. A row without a figure must be listed in
signoff/pending, and reads "pending"; any other row without a figure is an error.

python3 doc/results_table.py [--pending FILE] CONFIG=VALUES.CSV [CONFIG=VALUES.CSV ...]
"""
import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot"]


def rows(config):
    """[(name, spec)] of a configuration, its included files first, as signoff orders them."""
    data = tomllib.loads(Path(config).read_text())
    found = []
    if "include" in data:
        found += rows(data["include"])
    found += [(spec["name"], spec) for spec in data.get("spec", [])]
    return found


def view(config):
    """What a configuration's rows simulate: "extracted" where every cell is drawn, else the
    drawn cells by name, the others being schematics."""
    data = tomllib.loads(Path(config).read_text())
    library = data.get("library", {})
    names = library.get("cells", [])
    drawn = names if "layout" in library else [cell["name"] for cell in data.get("cell", []) if "layout" in cell]
    if not drawn:
        return "schematic"
    return "extracted" if set(drawn) >= set(names) else "extracted " + ", ".join(drawn)


def limit(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        if spec["min"] == -spec["max"]:
            text = f"+/-{spec['max']:g} {unit}"
        else:
            text = f"{spec['min']:g} to {spec['max']:g} {unit}"
    elif "max" in spec:
        text = f"at most {spec['max']:g} {unit}"
    elif "min" in spec:
        text = f"at least {spec['min']:g} {unit}"
    else:
        raise ValueError(f"row {spec['name']} has no limit")
    return text.strip() + (", stretch" if spec.get("stretch") else "")


def number(value):
    return f"{float(value):.4g}"


def settings(where):
    """The NAME=VALUE words of a value's place after its corner, as "temp=85 vdd=1.62"."""
    return " ".join(word for word in where.replace(",", " ").split()[1:] if "=" in word)


def is_sample(where):
    words = where.replace(",", " ").split()[1:]
    return "sample" in words or any(word.startswith("seed=") for word in words)


def figures(path):
    """{row: {corner: text}} from a values.csv. Several values at one corner are mismatch samples,
    shown as their span, or the operating points of a row's at, shown as the lowest and the
    highest with their points."""
    table = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: not a values.csv of signoff")
        for line in reader:
            where = line["where"]
            corner = where.replace(",", " ").split()[0]
            if corner not in CORNERS:
                raise ValueError(f"{path}: unknown corner in {where!r}")
            entry = table.setdefault(line["row"], {}).setdefault(corner, [])
            entry.append((float(line["value"]), where, line["netlist"]))
    text = {}
    for row, corners in table.items():
        for corner, values in corners.items():
            numbers = [value for value, _, _ in values]
            where = values[0][1]
            places = [place for _, place, _ in values]
            if "sigma of" in where:
                cell = f"sigma {number(numbers[0])} ({where.split(', ', 1)[1]})"
            elif len(values) > 1 and all(is_sample(place) for place in places):
                cell = f"{number(min(numbers))} to {number(max(numbers))} ({len(values)} samples)"
            elif len(values) > 1:
                points = [settings(place) for place in places]
                if any(map(is_sample, places)) or not all(points) or len(set(points)) != len(points):
                    raise ValueError(f"{path}: row {row} has several values at {corner} that are "
                                     "neither samples nor distinct operating points")
                low, high = min(values), max(values)
                cell = f"{number(low[0])} ({settings(low[1])}) to {number(high[0])} ({settings(high[1])})"
            else:
                cell = number(numbers[0]) + (f" ({settings(where)})" if settings(where) else "")
            text.setdefault(row, {})[corner] = cell
    return text


def pending_rows(path):
    """Row names that a pending list keeps open, from its CONFIG:spec:ROW keys."""
    names = set()
    for line in Path(path).read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        if key.count(":") == 2 and key.split(":")[1] == "spec":
            names.add(key.split(":")[2])
    return names


def table(pairs, pending=frozenset()):
    lines = ["| Row | Limit | View | " + " | ".join(CORNERS) + " |", "|---" * (3 + len(CORNERS)) + "|"]
    for config, values in pairs:
        found = figures(values)
        seen = view(config)
        for name, spec in rows(config):
            cells = found.get(name, {})
            if not cells:
                if name not in pending:
                    raise ValueError(f"row {name} has no figure in {values} and is not pending")
                cells = {CORNERS[0]: "pending"}
            shown = "model" if spec["figure"].startswith("model.") else seen
            lines.append(f"| {name} | {limit(spec)} | {shown} | " + " | ".join(cells.get(corner, "") for corner in CORNERS) + " |")
    return "\n".join(lines)


def config_pairs(parser, items):
    """(config, values.csv) of each CONFIG=VALUES.CSV argument."""
    pairs = []
    for pair in items:
        config, equals, values = pair.partition("=")
        if not equals or not config or not values:
            parser.error(f"{pair!r} is not CONFIG=VALUES.CSV")
        pairs.append((config, values))
    return pairs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/results_table.py")
    parser.add_argument("--pending", default="signoff/pending", help="the list of open rows")
    parser.add_argument("pairs", nargs="+", metavar="CONFIG=VALUES.CSV")
    args = parser.parse_args(argv)
    pairs = config_pairs(parser, args.pairs)
    try:
        print(table(pairs, pending_rows(args.pending)))
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
