import argparse
import sys

import numpy as np

from measure import run
from measure.cycles import MeasurementError
from measure.waveform import read, resample

TAIL_NEED = 0.15     # least drain voltage of a tail source, V
VST_WINDOW = 0.030   # each diode level within 30 mV of its reference
TRIM_CURRENT = 1e-6  # drawn through the selected trim path by the bench
IDLE = (3e-6, 5e-6)  # carrier off, before the 150 mVpeak step
CYCLE = (15e-6, 35e-6)

# z devices of each kind: replica sweep, and the drains that the devices of that kind drive
Z_DEVICES = {
    "z_in_n_mv": ("zi1", False, ["v(xdut.xinput.xccii1.nz)", "v(xdut.xinput.xccii2.nz)"]),
    "z_in_p_mv": ("zi2", True, ["v(xdut.z1)", "v(xdut.z2)"]),
    "z_out_n_mv": ("zo1", False, ["v(xdut.xoutput.copy3)", "v(xdut.xoutput.copyturn4)",
                                  "v(xdut.xoutput.low3)"]),
    "z_out_p_mv": ("zo2", True, ["v(xdut.xoutput.copy4)", "v(xdut.xoutput.copyturn3)",
                                 "v(xdut.xoutput.high4)"]),
}
N_TAILS = ["v(xdut.xinput.xccii1.tail)", "v(xdut.xinput.xccii2.tail)", "v(xdut.xsteer.xdrv.tail)",
           "v(xdut.xoutput.tail4)", "v(xdut.xoutput.tailturn3)"]
P_TAILS = ["v(xdut.xoutput.tail3)", "v(xdut.xoutput.tailturn4)", "v(xdut.xsteer.xdrvp.tail)"]
PAIRS = [(f"v(xdut.xinput.xccii{k}.{drain})", f"v(xdut.xinput.xccii{k}.tail)",
          f"@m.xdut.xinput.xccii{k}.{device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]")
         for k in (1, 2) for drain, device in (("d1", "xm1"), ("d2", "xm2"))]
SHUNTS = [(f"@m.xdut.xinput.xccii{k}.xmpz.msky130_fd_pr__pfet_01v8_lvt[id]",
           f"@m.xdut.xinput.xccii{k}.xmnz.msky130_fd_pr__nfet_01v8_lvt[id]") for k in (1, 2)]
LEVELS = [("v(xdut.xsteer.vst)", "v(xdut.vref)"), ("v(xdut.xsteer.vstp)", "v(xdut.vrefp)")]
OTHERS = [node for pair in LEVELS for node in pair]
# translinear stacks' current sources: drain node, whether it is a pfet, saturation voltage
STACKS = [(f"v(xdut.xinput.xccii{k}.{node})", pfet,
           f"@m.xdut.xinput.xccii{k}.{device}.msky130_fd_pr__{kind}[vdsat]")
          for k in (1, 2) for node, pfet, device, kind in (("vcp", False, "xmsp", "nfet_01v8"),
                                                           ("vcn", True, "xmsn", "pfet_01v8"))]
# source-well junction of d1, forward biased by its drop while it conducts
JUNCTION = "@m.xdut.xsteer.xd1.msky130_fd_pr__pfet_01v8_lvt[ibs]"


def knee(vds, current, vds_master, span=0.3):
    """Drain-source voltage below which a copy's current falls 1 % under its saturation line,
    the straight line fitted over span above the master's drain-source voltage (magnitudes)."""
    order = np.argsort(vds)
    vds, current = vds[order], current[order]
    fit = (vds >= vds_master) & (vds <= vds_master + span)
    if np.count_nonzero(fit) < 3:
        raise MeasurementError(
            f"the sweep does not cover {vds_master:.3f} to {vds_master + span:.3f} V, the saturation line")
    slope, intercept = np.polyfit(vds[fit], current[fit], 1)
    if not intercept > 0:
        raise MeasurementError("the replica carries no current")
    line = intercept + slope * vds
    low = np.flatnonzero((current < 0.99 * line) & (vds < vds_master))
    if len(low) == 0:
        raise MeasurementError("the replica's current never falls 1 % under its saturation line")
    index = low[-1]
    a, b = current[index] - 0.99 * line[index], current[index + 1] - 0.99 * line[index + 1]
    return vds[index] + a / (a - b) * (vds[index + 1] - vds[index])


def replica_knee(columns, name, pfet, vdd):
    master, drain, current = f"v(r{name[1:]})", f"v({name})", f"i(v{name})"
    vds = vdd - columns[drain] if pfet else columns[drain]
    vgs = vdd - columns[master] if pfet else columns[master]
    if np.ptp(vgs) > 1e-3:
        raise MeasurementError(f"replica {name}: the master's gate moves by {np.ptp(vgs):.4g} V")
    try:
        return knee(np.abs(vds), np.abs(columns[current]), float(np.mean(vgs)))
    except MeasurementError as error:
        raise MeasurementError(f"replica {name}: {error}") from None


def window(t, columns, span):
    inside = (t >= span[0]) & (t <= span[1])
    if not inside.any() or t[0] > span[0] or t[-1] < span[1] * (1 - 1e-9):
        raise MeasurementError(f"the record does not cover {span[0] * 1e6:g} to {span[1] * 1e6:g} us")
    return {name: values[inside] for name, values in columns.items()}


def measure(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.headroom")
    parser.add_argument("--file", required=True)
    args = parser.parse_args(argv)

    names = ["v(vdd)"] + OTHERS + N_TAILS + P_TAILS + [name for pair in PAIRS for name in pair]
    names += [name for pair in SHUNTS for name in pair]
    names += [name for stack in STACKS for name in (stack[0], stack[2])] + [JUNCTION]
    names += sorted({node for _, _, nodes in Z_DEVICES.values() for node in nodes})
    for name, _, _ in Z_DEVICES.values():
        names += [f"v(r{name[1:]})", f"v({name})", f"i(v{name})"]
    names += ["v(tap)", "v(ytap)"]
    wave = read(args.file, names, scale="time")
    t, columns = resample(wave["time"], {name: wave[name] for name in names})
    vdd = float(np.median(columns["v(vdd)"]))
    cycle = window(t, columns, CYCLE)
    idle = window(t, columns, IDLE)

    figures = []
    for figure, (name, pfet, nodes) in Z_DEVICES.items():
        need = replica_knee(columns, name, pfet, vdd)
        least = min(np.min(vdd - cycle[node]) if pfet else np.min(cycle[node]) for node in nodes)
        figures.append((figure, (least - need) * 1e3))

    tails = [np.min(cycle[node]) for node in N_TAILS] + [np.min(vdd - cycle[node]) for node in P_TAILS]
    figures.append(("tail_mv", (min(tails) - TAIL_NEED) * 1e3))
    drains = [np.min(cycle[drain] - cycle[tail] - np.abs(cycle[vdsat])) for drain, tail, vdsat in PAIRS]
    figures.append(("drain_mv", min(drains) * 1e3))
    figures.append(("vst_mv", (VST_WINDOW - max(np.max(np.abs(cycle[level] - cycle[reference]))
                                                for level, reference in LEVELS)) * 1e3))
    stacks = [np.min((vdd - cycle[drain] if pfet else cycle[drain]) - np.abs(cycle[vdsat]))
              for drain, pfet, vdsat in STACKS]
    figures.append(("stack_mv", min(stacks) * 1e3))
    figures.append(("junction_na", float(np.max(np.abs(cycle[JUNCTION]))) * 1e9))
    # net current of the two z copies into a diode node at idle, which a diode must take
    # ngspice gives both drain currents as magnitudes here, the pfet's into z and the nfet's out
    shunts = [abs(np.mean(idle[p] - idle[n])) for p, n in SHUNTS]
    figures.append(("shunt_na", max(shunts) * 1e9))

    # the tap ramps over 0.73 to 1.07 V through the record
    path = (columns["v(tap)"] - columns["v(ytap)"]) / TRIM_CURRENT
    if not (abs(columns["v(tap)"][0] - 0.73) < 1e-3 and abs(columns["v(tap)"][-1] - 1.07) < 1e-3):
        raise MeasurementError("the trim tap does not ramp from 0.73 to 1.07 V")
    figures.append(("trim_kohm", float(np.max(path)) / 1e3))
    return figures


def main(argv=None):
    return run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
