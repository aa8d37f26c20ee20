import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

from measure import gain, ngspice_faults, run, signoff_environment
from measure.cycles import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
NOMINAL = 8
CODES = range(16)
VECTORS = "v(in) v(sg) v(outp) v(outn) v(amp)"

# 50 then 100 mVpeak, as in gain100
DECK = """trim search at 100 khz
.include {header}
.include {netlist}
.include {root}/ip/rectifier.spice
.include {root}/benches/coil.spice
.include {root}/benches/fixture.spice
.param trim_code = {nominal}

vamp amp 0 pwl(0 0.05 80u 0.05 {{80u+10n}} 0.1 165u 0.1)
bdrive drive sg v = v(amp)*sin(2*3.14159265*100k*time)
xcoil drive in coil

ven ens 0 {{vdd}}
ren ens en 1k
xdut vdd 0 sg in en trim3 trim2 trim1 trim0 outp outn rectifier
cloadp outp 0 2p
cloadn outn 0 2p
.end
"""


class SimulationError(RuntimeError):
    pass


def choose_code(error_pct):
    """Tap whose string, R (0.92 + 0.01 k), brings a gain error measured at the nominal code nearest zero."""
    if not math.isfinite(error_pct) or error_pct <= -100:
        raise MeasurementError(f"no trim code for a gain error of {error_pct} %")
    wanted = (1 / (1 + error_pct / 100) - 0.92) / 0.01
    return min(max(math.floor(wanted + 0.5), CODES[0]), CODES[-1])


class Session:
    """One ngspice process fed through a pipe, so that every code sees the same mismatch draw."""

    def __init__(self, deck, folder):
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        self.log = open(folder / "ngspice.log", "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck)], cwd=folder, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.marks = 0

    def command(self, *lines):
        self.marks += 1
        mark = f"trim100-mark-{self.marks}"
        self.process.stdin.write("\n".join(lines + (f"echo {mark}",)) + "\n")
        self.process.stdin.flush()
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                break
            output.append(line)
        else:
            raise SimulationError(f"ngspice ended before {lines[-1]!r} finished")
        faults = ngspice_faults(output)
        if faults:
            raise SimulationError(f"{lines[-1]!r}: {faults[0]}")
        return output

    def transient(self, code, path):
        self.command(f"alterparam trim_code = {code}", "reset", f"save {VECTORS}",
                     "tran 5n 165u 0 20n", f"wrdata {path} {VECTORS}")

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        for line in self.process.stdout:
            self.log.write(line)
        status = self.process.wait()
        self.log.close()
        if status != 0:
            raise SimulationError(f"ngspice exited with {status}")


def errors(path):
    figures = dict(gain.measure(["--file", str(path), "--low", "0.05", "--high", "0.1"]))
    return figures["error_pct"], figures["error_n_pct"]


def search(folder, header, netlist):
    deck = folder / "trim100.sp"
    deck.write_text(DECK.format(header=header, netlist=netlist, root=ROOT, nominal=NOMINAL))
    session = Session(deck, folder)
    try:
        session.command("set wr_singlescale", "set wr_vecnames")
        session.transient(NOMINAL, "nominal.txt")
        untrimmed, _ = errors(folder / "nominal.txt")
        code = choose_code(untrimmed)
        if code == NOMINAL:
            trimmed = errors(folder / "nominal.txt")
        else:
            session.transient(code, "trimmed.txt")
            trimmed = errors(folder / "trimmed.txt")
    finally:
        session.close()
    return [("error_pct", trimmed[0]), ("error_n_pct", trimmed[1]), ("code", code),
            ("untrimmed_pct", untrimmed)]


def write_code(log, path):
    """Keep the code that a nominal run at tt picked, from that run's command.log."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise MeasurementError(f"{log}: {error.strerror}") from None
    codes = re.findall(r"^code = (\d+)$", text, re.M)
    if len(codes) != 1 or int(codes[0]) not in CODES:
        raise MeasurementError(f"{log}: one line 'code = N' with N from 0 to 15 expected")
    Path(path).write_text(
        "* written by make trim (python3 -m measure.trim100 --write) from the trim100 search at tt,\n"
        "* 27 c, 1.8 v on the nominal netlist\n"
        f".param trim_code = {codes[0]}\n")
    return [("code", int(codes[0]))]


def measure(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.trim100")
    parser.add_argument("--write", metavar="FILE", help="write the code found in --log to FILE")
    parser.add_argument("--log", help="command.log of a nominal trim100 run at tt")
    args = parser.parse_args(argv)
    if args.write or args.log:
        if not (args.write and args.log):
            raise MeasurementError("--write and --log go together")
        return write_code(args.log, args.write)

    folder, header, netlist = signoff_environment()
    try:
        return search(folder, header, netlist)
    except (SimulationError, OSError) as error:
        raise MeasurementError(str(error)) from None


def main(argv=None):
    return run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
