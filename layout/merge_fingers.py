"""The output pair's extracted netlist with its parallel fingers merged, which the rectifier's
rows simulate.

Magic writes each finger of a drawn transistor as a device of its own: 728 in the output pair,
where the schematic has 106 instances. Fingers of one kind, w and l whose gate, bulk, drain and
source are the same nets (drain and source either way round) are one device with m fingers: this
writes them as one instance with m = N, and mult = N, which the kit's models read to scale each
device's mismatch as 1/sqrt(w l mult), as for N fingers' mean. ad, as, pd and ps are the fingers'
means, turned to the merged device's drain and source; m multiplies them back to the drawn sums.
Every wire capacitor, resistor and capacitor device stays as Magic wrote it.

python3 layout/merge_fingers.py MAGIC.spice MERGED.spice
"""
import re
import sys
from pathlib import Path

TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
SIZES = ("ad", "pd", "as", "ps", "w", "l")


class NetlistError(ValueError):
    pass


def parse_transistor(line, number):
    fields = line.split()
    if len(fields) != 6 + len(SIZES):
        raise NetlistError(f"line {number}: a transistor with {' '.join(SIZES)} and nothing else expected: {line}")
    name, drain, gate, source, bulk, model = fields[:6]
    sizes = {}
    for field in fields[6:]:
        key, _, value = field.partition("=")
        if key not in SIZES or key in sizes:
            raise NetlistError(f"line {number}: unexpected {field!r}: {line}")
        try:
            sizes[key] = float(value)
        except ValueError:
            raise NetlistError(f"line {number}: {field!r} is not a number") from None
    if drain > source:
        drain, source = source, drain
        sizes["ad"], sizes["as"] = sizes["as"], sizes["ad"]
        sizes["pd"], sizes["ps"] = sizes["ps"], sizes["pd"]
    return name, (model, gate, bulk, drain, source, sizes["w"], sizes["l"]), sizes


def merge(text, source="the input"):
    """The netlist text with each set of parallel fingers as one instance."""
    lines = text.splitlines()
    inside = False
    subcircuits = 0
    out = [f"* written by layout/merge_fingers.py from {source}: parallel fingers merged, m = mult = fingers"]
    groups = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if line.startswith("+"):
            raise NetlistError(f"line {number}: continuation lines are not read: {line}")
        if fields and fields[0].lower() == ".subckt":
            if inside:
                raise NetlistError(f"line {number}: .subckt inside a .subckt")
            inside, groups = True, {}
            subcircuits += 1
            out.append(line)
        elif fields and fields[0].lower() == ".ends":
            if not inside:
                raise NetlistError(f"line {number}: .ends outside a .subckt")
            inside = False
            out.append(line)
        elif inside and fields and fields[0][0] in "Xx" and len(fields) > 5 and TRANSISTOR.match(fields[5]):
            name, key, sizes = parse_transistor(line, number)
            if key in groups:
                groups[key]["fingers"].append(sizes)
            else:
                groups[key] = {"name": name, "key": key, "fingers": [sizes]}
                out.append(groups[key])
        else:
            out.append(line)
    if inside:
        raise NetlistError("the last .subckt has no .ends")
    if subcircuits == 0:
        raise NetlistError("no .subckt")
    return "\n".join(item if isinstance(item, str) else instance(item) for item in out) + "\n"


def instance(group):
    model, gate, bulk, drain, source, w, l = group["key"]
    fingers = group["fingers"]
    mean = {key: sum(finger[key] for finger in fingers) / len(fingers) for key in ("ad", "as", "pd", "ps")}
    line = (f"{group['name']} {drain} {gate} {source} {bulk} {model} ad={mean['ad']:.6g} pd={mean['pd']:.6g} "
            f"as={mean['as']:.6g} ps={mean['ps']:.6g} w={w:g} l={l:g}")
    if len(fingers) > 1:
        line += f" mult={len(fingers)} m={len(fingers)}"
    return line


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    source, target = map(Path, argv)
    try:
        text = merge(source.read_text(), source.name)
    except OSError as error:
        print(f"merge_fingers: {source}: {error.strerror}", file=sys.stderr)
        return 1
    except NetlistError as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
