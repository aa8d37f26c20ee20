"""Electrical characteristics of doc/datasheet.rst, one table a corner, from the spec/values.csv
that `signoff run` leaves for each configuration. The tables go between the lines
".. begin characteristics" and ".. end characteristics", and a block opened by
".. begin rows NAME ..." and closed by ".. end rows" gets those rows across the corners.
"""
import argparse
import sys
import textwrap
import tomllib
from pathlib import Path

from results_table import CORNERS, config_pairs, figures, limit, pending_rows, rows, view

SCRIPT = "doc/datasheet_table.py"
BEGIN = ".. begin characteristics"
END = ".. end characteristics"
BEGIN_ROWS = ".. begin rows"
END_ROWS = ".. end rows"


def corners(config):
    """{name: corner} of a configuration, its included files first."""
    data = tomllib.loads(Path(config).read_text())
    found = corners(data["include"]) if "include" in data else {}
    found.update({corner["name"]: corner for corner in data.get("corner", [])})
    return found


def conditions(corner):
    text = f"{corner['process']} transistors, {corner['vdd']:g} V, {corner['temp']:g} C"
    passives = [f"{corner[key]} {word}" for key, word in (("res", "resistors"), ("cap", "capacitors")) if key in corner]
    return text + (", " + " and ".join(passives) if passives else "")


def expected(spec, names):
    """Corners at which signoff runs a row: its own list, typical for samples, else every one."""
    if "corners" in spec:
        return [name for name in names if name in spec["corners"]]
    if "samples" in spec:
        return [names[0]]
    return list(names)


def collect(pairs, pending):
    """[(config, name, spec, view, {corner: text})] in row order, and the corners by name."""
    entries = []
    known = {}
    for config, values in pairs:
        for name, corner in corners(config).items():
            if name in known and known[name] != corner:
                raise ValueError(f"corner {name} is defined differently in {config}")
            known[name] = corner
        names = [name for name in CORNERS if name in known]
        found = figures(values)
        specs = rows(config)
        stray = set(found) - {name for name, _ in specs}
        if stray:
            raise ValueError(f"{values} holds rows that {config} does not have: {', '.join(sorted(stray))}")
        seen = view(config)
        for name, spec in specs:
            cells = dict(found.get(name, {}))
            for corner in expected(spec, names):
                if corner not in cells:
                    if name not in pending:
                        raise ValueError(f"row {name} has no figure at {corner} in {values} and is not pending")
                    cells[corner] = "pending"
            shown = "model" if spec["figure"].startswith("model.") else seen
            entries.append((Path(config).stem, name, spec, shown, cells))
    return entries, known


def simple_table(header, lines):
    """A reStructuredText simple table; its last column may run past the border."""
    widths = [max(len(cell) for cell in column) for column in zip(header, *lines)]
    border = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([border, line(header), border] + [line(cells) for cells in lines] + [border])


def characteristics(entries, known, run):
    parts = [textwrap.fill(
        f"Written by {SCRIPT} from the spec/values.csv of each configuration in the {run}. "
        "Configuration names the file signoff/NAME.toml, and Bench the bench that printed the figure.", 100)]

    about = [(name, spec.get("about", "")) for _, name, spec, _, _ in entries]
    parts += ["Rows\n~~~~", simple_table(("Row", "Measures"), about)]

    for corner in CORNERS:
        lines = [(name, limit(spec), cells[corner], shown, spec["figure"].split(".")[0], config)
                 for config, name, spec, shown, cells in entries if corner in cells]
        if not lines:
            continue
        title = f"{corner}: {conditions(known[corner])}"
        parts += [f"{title}\n{'~' * len(title)}",
                  simple_table(("Row", "Limit", "Figure", "View", "Bench", "Configuration"), lines)]
    return "\n\n".join(parts)


def summary(entries, names, run):
    chosen = {entry[1]: entry for entry in entries if entry[1] in names}
    missing = [name for name in names if name not in chosen]
    if missing:
        raise ValueError(f"rows block names unknown rows: {', '.join(missing)}")
    lines = []
    for name in names:
        _, _, spec, shown, cells = chosen[name]
        lines.append((name, limit(spec), *(cells.get(corner, "") for corner in CORNERS), shown))
    return (textwrap.fill(f"From the {run}, written by {SCRIPT}.", 100) + "\n\n"
            + simple_table(("Row", "Limit", *CORNERS, "View"), lines))


def fill(text, entries, known, run):
    """The datasheet with every marked block rewritten."""
    output = []
    lines = iter(text.splitlines())
    tables = 0
    for line in lines:
        marker = line.rstrip()
        if marker == BEGIN:
            generated, closing = characteristics(entries, known, run), END
            tables += 1
        elif marker.startswith(BEGIN_ROWS + " ") or marker == BEGIN_ROWS:
            names = marker[len(BEGIN_ROWS):].split()
            if not names:
                raise ValueError(f"'{marker}' names no rows")
            generated, closing = summary(entries, names, run), END_ROWS
        elif marker in (END, END_ROWS):
            raise ValueError(f"'{marker}' without its opening line")
        else:
            output.append(line)
            continue
        for inner in lines:
            if inner.rstrip() == closing:
                break
            if inner.startswith(".. begin") or inner.startswith(".. end"):
                raise ValueError(f"'{inner.rstrip()}' inside the block opened by '{marker}'")
        else:
            raise ValueError(f"'{marker}' has no '{closing}'")
        output += [marker, "", generated, "", closing]
    if tables != 1:
        raise ValueError(f"{tables} '{BEGIN}' blocks, exactly one is needed")
    return "\n".join(output) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 {SCRIPT}")
    parser.add_argument("--run", required=True, help='the run that wrote the values, e.g. "CI run of commit abc1234"')
    parser.add_argument("--datasheet", default="doc/datasheet.rst")
    parser.add_argument("--pending", default="signoff/pending", help="the list of open rows")
    parser.add_argument("pairs", nargs="+", metavar="CONFIG=VALUES.CSV")
    args = parser.parse_args(argv)
    pairs = config_pairs(parser, args.pairs)
    try:
        entries, known = collect(pairs, pending_rows(args.pending))
        path = Path(args.datasheet)
        text = fill(path.read_text(), entries, known, args.run.strip())
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    path.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
