import argparse
import subprocess
import sys
from pathlib import Path

from measure import ngspice_faults, run, signoff_environment
from measure.cycles import MeasurementError
from measure.loop import phase_margin

ROOT = Path(__file__).resolve().parents[1]

# node that each output conveyor holds, and the name of its figure
LOOPS = [("x3", "ccii3"), ("x4", "ccii4"), ("hold3", "turn3"), ("hold4", "turn4")]
LEVELS = ["0", "0.15", "-0.15"]
CONVEYORS = ("conveyor_sink", "conveyor_source")
FB_PIN = 8      # vdd vss en enb vbn vbp vref x fb drive z lowz tail

DECK = """drawn output conveyors, each loop opened at the gate of its inverting input
.include {header}
.include {netlist}
.include {opened}
.include {root}/ip/trim_code.spice
.include {root}/benches/fixture.spice
.param vin = 0
.options klu

ven en 0 {{vdd}}
vin in sgsrc dc {{vin}}
xbias vdd 0 sg en vbn vbp vref vrefp bias
xinput vdd 0 en vbn vbp sg in z1 z2 input_pair
xsteer vdd 0 en vbn vbp vref vrefp z1 z2 x3 x4 steering
xoutput vdd 0 en vbn vbp vref vrefp sg x3 x4 trim3 trim2 trim1 trim0 outp outn {extra} output_pair_open
cloadp outp 0 2p
cloadn outn 0 2p
{breaks}
.control
set wr_singlescale
set wr_vecnames
foreach level {levels}
  alterparam vin = $level
  reset
{runs}end
.endc
.end
"""

# the loop is closed for dc through 1 gohm, which the gates draw no current from, and opened for ac
# by 1 f to the injection. with a 1 gh inductor in its place, every stepping failed on the schematic
# output pair and ngspice's transient operating point left the fb nodes at 0.33 v
BREAK = """rbreak_{node} {node} fb_{node} 1g
cinject_{node} fb_{node} inject_{node} 1
vinject_{node} inject_{node} 0 dc 0 ac 0
"""

RUN = """  alter @vinject_{node}[acmag] = 1
  ac dec 20 1 1g
  let t_{node} = -v({node})/v(fb_{node})
  wrdata {name}_{{$level}}.txt t_{node}
  alter @vinject_{node}[acmag] = 0
"""


def cards(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def open_loops(text):
    """output_pair of a netlist as output_pair_open, with every conveyor's loop opened at its
    inverting input: a transistor of the flat extraction whose gate is on the held node, or a
    conveyor instance of the schematic whose fb pin is, moves to a new port fb_NODE. The held
    nodes that are not ports become ports too."""
    lines = cards(text)
    starts = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "output_pair"]]
    if len(starts) != 1:
        raise MeasurementError(f"{len(starts)} subcircuits named output_pair in the netlist, one expected")
    start = starts[0]
    end = next((i for i in range(start + 1, len(lines))
                if lines[i].lower().startswith((".ends", ".subckt"))), None)
    if end is None or not lines[end].lower().startswith(".ends"):
        raise MeasurementError("output_pair has no .ends")

    ports = lines[start].split()[2:]
    moved = {node: 0 for node, _ in LOOPS}
    body = []
    for line in lines[start + 1:end]:
        fields = line.split()
        positional = [field for field in fields if "=" not in field]
        if fields and fields[0][0] in "xX" and len(positional) >= 3:
            model = positional[-1]
            if "fet" in model and len(positional) == 6 and positional[2] in moved:
                moved[positional[2]] += 1
                fields[2] = f"fb_{positional[2]}"
            elif model in CONVEYORS and len(positional) > FB_PIN + 1 and positional[FB_PIN + 1] in moved:
                moved[positional[FB_PIN + 1]] += 1
                fields[FB_PIN + 1] = f"fb_{positional[FB_PIN + 1]}"
            line = " ".join(fields)
        body.append(line)

    missing = [node for node, count in moved.items() if count == 0]
    if missing:
        raise MeasurementError(f"no inverting input found on {', '.join(missing)} in output_pair")
    extra = [node for node, _ in LOOPS if node not in ports] + [f"fb_{node}" for node, _ in LOOPS]
    header = " ".join([".subckt output_pair_open"] + ports + extra)
    return "\n".join([header] + body + [".ends output_pair_open", ""]), extra, moved


def simulate(folder, header, netlist):
    opened, extra, _ = open_loops(Path(netlist).read_text())
    (folder / "opened.spice").write_text(opened)
    deck = DECK.format(
        header=header, netlist=netlist, opened=folder / "opened.spice", root=ROOT,
        extra=" ".join(extra), levels=" ".join(LEVELS),
        breaks="".join(BREAK.format(node=node) for node, _ in LOOPS),
        runs="".join(RUN.format(node=node, name=name) for node, name in LOOPS))
    (folder / "drawn.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "drawn.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    faults = ngspice_faults((result.stdout + result.stderr).splitlines())
    if result.returncode != 0 or faults:
        raise MeasurementError(f"ngspice: {faults[0] if faults else f'exit {result.returncode}'}")


def margins(folder):
    figures = [(f"pm_{name}_deg", min(phase_margin(folder / f"{name}_{level}.txt") for level in LEVELS))
               for _, name in LOOPS]
    return [("pm_drawn_deg", min(value for _, value in figures))] + figures


def measure(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.drawn")
    parser.add_argument("--results", metavar="DIR",
                        help="read the return ratios of an earlier run in DIR, without simulating")
    args = parser.parse_args(argv)
    if args.results:
        return margins(Path(args.results))
    folder, header, netlist = signoff_environment()
    try:
        simulate(folder, header, netlist)
    except OSError as error:
        raise MeasurementError(str(error)) from None
    return margins(folder)


def main(argv=None):
    return run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
