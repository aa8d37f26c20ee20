from pathlib import Path

import klayout.db as db

OUTPUT = Path(__file__).resolve().parents[1] / "build/layout/output_pair.gds"
DBU = 0.001

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "poly_res": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "rpm": (86, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44), "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5),
}

NFET, NFET_LVT, PFET, PFET_LVT = (f"sky130_fd_pr__{kind}" for kind in
                                  ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"))
KINDS = {NFET: ("n", None), NFET_LVT: ("n", "lvtn"), PFET: ("p", None), PFET_LVT: ("p", "lvtn")}

# transistor rows, in nm
SD = 400         # contacted source/drain length, wide enough for a via on its met1 strip
BREAK = 300
ENDCAP = 150
GATE_CUT = (-450, -280)    # 0.28 below the diffusion, past licon.14 and Magic's 0.235 to p diffusion
TRACK = 300
TRACK_SPACE = 200
RISER = 460
TAP = 410
RING_SPACE = 400
WELL = 180
IMPLANT = 125

# resistors, in um
WIDTH = 5.73
HEAD = 2.08
GAP = 0.5
STEP_GAP = 1.0
CLEARANCE = 1.0
BASE = "DABBAABBAD"
# two step rows of one pattern, each unit in parallel with the one above it
STEPS = "D" + "ABBA" * 7 + "AB" + "D"
BASE_UNIT = 39.46
STEP_UNIT = 2.26
NULL_PITCH = 0.85

# tap trees, a slot for every two string taps
# a mux keeps its met3 6.8 to 10.7 um into its slot, so the r6 tree, one resistor to the right,
# can rise through the free 11 to 31 um of the r5 tree
SLOT = round(4 * (WIDTH + GAP), 3)
MUX_LEFT = 5.54
MUX_RISERS = {"a": -1.75, "s": -0.875, "y": 0.0, "sb": 0.875, "b": 1.75}
ROW_GAP = 0.31  # nwell 0.13 from the ptap ring below
CHANNEL = 0.7
MARGIN = 0.6
STRAP = 0.41
SPINE = 1.0
REACH = 16.0

# conveyors
RING = 0.41
RAIL = 1.0
WELL_SPACE = 1.7   # nwell.2a between rings
TRACK_PITCH = 0.5
LANE = 0.7
BAND = 1.0
CAP_SPACE = 1.5    # riser to capm, past capm.11 and capm.2b
RES_CLEARANCE = 1.2
BUS = 0.7


def nm(value):
    result = round(value * 1000)
    if result % 5:
        raise ValueError(f"{value} um is off the 5 nm grid")
    return result


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def layer(cell, name):
    return cell.layout().layer(*LAYERS[name])


def box(cell, name, x1, y1, x2, y2):
    shape = db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
    cell.shapes(layer(cell, name)).insert(shape)
    return shape


def label(cell, metal, text, area):
    cell.shapes(layer(cell, metal + ".label")).insert(db.DText(text, area.center().x, area.center().y))


def cuts(x1, y1, x2, y2, size, space, margin):
    def fit(a, b):
        count = max(1, (b - a - 2 * margin + space) // (size + space))
        start = (a + b - count * size - (count - 1) * space) // 2
        start -= start % 5
        return [start + i * (size + space) for i in range(count)]
    return [db.Box(x, y, x + size, y + size) for x in fit(x1, x2) for y in fit(y1, y2)]


def fill(cell, name, area, size, space, margin):
    area = area.to_itype(DBU)
    for cut in cuts(area.left, area.bottom, area.right, area.top, nm(size), nm(space), nm(margin)):
        cell.shapes(layer(cell, name)).insert(cut)


CUTS = {"met1": ("via", 0.15), "met2": ("via2", 0.2), "met3": ("via3", 0.2)}
METALS = ["met1", "met2", "met3", "met4"]


def via(cell, x, y, lower, upper, pads=None):
    for metal in METALS[METALS.index(lower):METALS.index(upper)]:
        name, size = CUTS[metal]
        box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    for metal, half in (pads or {}).items():
        box(cell, metal, x - half, y - half, x + half, y + half)


def drop(cell, riser, y):
    x = riser.center().x
    via(cell, x, y, "met2", "met3")
    return box(cell, "met3", riser.left, min(riser.bottom, y - 0.2), riser.right, max(riser.top, y + 0.2))


# transistor rows

def orient(fingers, body):
    # a dummy off the body net costs a tenth of a break, as lvs drops only dummies with all ends on one net;
    # states are keyed by the net on the right, "" after leading dummies, whose nets are filled in later
    best = {None: (0, [])}
    for finger in fingers:
        new = {}
        for right, (cost, pairs) in best.items():
            if finger is None:
                options = [((right, right), 0.1 * (right != body))] if right else [((None, None), 0)]
            else:
                options = [(pair, (bool(right) and right != pair[0]) + 0.1 * (right == "" and pair[0] != body))
                           for pair in (finger, finger[::-1])]
            for pair, extra in options:
                key = pair[1] or ""
                if key not in new or cost + extra < new[key][0]:
                    new[key] = (cost + extra, pairs + [pair])
        best = new
    return min(best.values(), key=lambda item: item[0])[1]


def matched_row(cell, kind, w, l, pattern, devices, body, origin):
    channel, implant = KINDS[kind]
    widths = {nm(w / pattern.count(key)) for key in devices}
    if len(widths) != 1 or set(pattern) - set(devices) - {"D"}:
        raise ValueError("every device needs the same finger width, and every letter a device")
    finger_w, gate_l = widths.pop(), nm(l)
    fingers = [None if key == "D" else (devices[key][2], devices[key][0]) for key in pattern]

    # orientation, mirrored for a symmetric pattern
    if pattern == pattern[::-1] and len(pattern) % 2 == 0:
        half = orient(fingers[:len(fingers) // 2], body)
        pairs = half + [pair[::-1] for pair in reversed(half)]
    else:
        pairs = orient(fingers, body)
    for i in reversed(range(len(pairs) - 1)):
        if pairs[i][0] is None:
            pairs[i] = (pairs[i + 1][0],) * 2
    for i in range(1, len(pairs)):
        if pairs[i][0] is None:
            pairs[i] = (pairs[i - 1][1],) * 2

    # columns and gates along x
    columns, gates, islands = [], [], []
    x = 0
    for i, (left, right) in enumerate(pairs):
        if i == 0 or pairs[i - 1][1] != left:
            if i:
                islands[-1][1] = x
                x += BREAK
            islands.append([x, None])
            columns.append((x, left))
            x += SD
        gate = left if pattern[i] == "D" else devices[pattern[i]][1]
        gates.append((x, gate))
        x += gate_l
        columns.append((x, right))
        x += SD
    islands[-1][1] = x

    def tracks(nets):
        return list(dict.fromkeys(net for _, net in nets if net != body))

    sd_nets, gate_nets = tracks(columns), tracks(gates)
    pitch = TRACK + TRACK_SPACE
    sd_track = {net: finger_w + 350 + i * pitch for i, net in enumerate(sd_nets)}
    gate_track = {net: -350 - TRACK - i * pitch for i, net in enumerate(gate_nets)}
    risers = [net for net in gate_nets if net in sd_track]
    x1, x2 = -RING_SPACE - TAP, x + RING_SPACE + RISER * len(risers) + TAP
    y1 = min(gate_track.values(), default=-650) - 300 - TAP
    y2 = max(sd_track.values(), default=finger_w) + TRACK + 300 + TAP
    shapes = []

    def add(name, *boxes):
        shapes.extend((name, box) for box in boxes)

    # diffusion and implants
    for a, b in islands:
        add("diff", db.Box(a, 0, b, finger_w))
    add("nsdm" if channel == "n" else "psdm", db.Box(-IMPLANT, -IMPLANT, x + IMPLANT, finger_w + IMPLANT))
    if implant:
        add(implant, db.Box(-IMPLANT, -WELL, x + IMPLANT, finger_w + WELL))

    # source and drain strips
    for x0, net in columns:
        centre = x0 + SD // 2
        licons = cuts(centre - 85, 0, centre + 85, finger_w, 170, 170, 60)
        bottom, top = licons[0].bottom, licons[-1].top
        mcons = cuts(centre - 85, bottom, centre + 85, top, 170, 190, 0)
        end = y2 - TAP if net == body else sd_track[net] + TRACK // 2 + 160
        add("licon", *licons)
        add("li", db.Box(centre - 85, bottom - 80, centre + 85, top + 80))
        add("mcon", *mcons)
        add("met1", db.Box(centre - 130, mcons[0].bottom - 60, centre + 130, end))
        if net != body:
            add("via", db.Box(centre - 75, sd_track[net] + 75, centre + 75, sd_track[net] + 225))

    # gates, contacted below the diffusion
    for x0, net in gates:
        centre = x0 + gate_l // 2
        half = max(gate_l, 270) // 2
        end = y1 + TAP if net == body else gate_track[net] + TRACK // 2 - 160
        cut = db.Box(centre - 85, GATE_CUT[0], centre + 85, GATE_CUT[1])
        add("poly", db.Box(x0, cut.top + 80, x0 + gate_l, finger_w + ENDCAP),
            db.Box(centre - half, cut.bottom - 80, centre + half, cut.top + 80))
        add("licon", cut)
        add("mcon", cut)
        add("li", cut.enlarged(0, 90))
        add("met1", db.Box(centre - 130, end, centre + 130, cut.top + 60))
        if net != body:
            add("via", db.Box(centre - 75, gate_track[net] + 75, centre + 75, gate_track[net] + 225))
    add("npc", db.Box(gates[0][0] + gate_l // 2 - 185, GATE_CUT[0] - 100,
                      gates[-1][0] + gate_l // 2 + 185, GATE_CUT[1] + 100))

    # tracks, and risers for nets on both sides
    for i, net in enumerate(risers):
        left = x + 200 + RISER * i
        add("met1", db.Box(left, gate_track[net] - 10, left + 260, sd_track[net] + 310))
        for y in (gate_track[net], sd_track[net]):
            add("via", db.Box(left + 55, y + 75, left + 205, y + 225))
    for net, y in list(sd_track.items()) + list(gate_track.items()):
        add("met2", db.Box(x1 + TAP, y, x2 - TAP, y + TRACK))

    # body ring
    sides = [db.Box(x1, y1, x2, y1 + TAP), db.Box(x1, y2 - TAP, x2, y2),
             db.Box(x1, y1 + TAP, x1 + TAP, y2 - TAP), db.Box(x2 - TAP, y1 + TAP, x2, y2 - TAP)]
    for side in sides:
        for name in ("tap", "li", "met1"):
            add(name, side)
        add("licon", *cuts(side.left, side.bottom, side.right, side.top, 170, 170, 120))
        add("mcon", *cuts(side.left, side.bottom, side.right, side.top, 170, 190, 120))
    outer = db.Box(x1, y1, x2, y2)
    ring = db.Region(outer.enlarged(IMPLANT)) - db.Region(outer.enlarged(-TAP - IMPLANT))
    add("psdm" if channel == "n" else "nsdm", *ring.each())
    if channel == "p":
        add("nwell", outer.enlarged(WELL))

    # placed with the ring's lower left corner at origin
    shift = db.Trans(nm(origin[0]) - x1, nm(origin[1]) - y1)
    for name, shape in shapes:
        cell.shapes(layer(cell, name)).insert(shape.transformed(shift))
    ports = {net: db.Box(x1 + TAP, y, x2 - TAP, y + TRACK) for net, y in {**sd_track, **gate_track}.items()}
    ports[body] = sides[0]
    return ({net: area.transformed(shift).to_dtype(DBU) for net, area in ports.items()},
            outer.transformed(shift).to_dtype(DBU))


def mos(cell, kind, w, l, origin, nets):
    return matched_row(cell, kind, w, l, "A", {"A": nets[:3]}, nets[3], origin)


def mim(cell, w, l, origin, nets):
    # unrelated met3 must keep 1.34 um from capm, so a top plate connection leaves on met4
    x0, y0 = nm(origin[0]), nm(origin[1])
    cap = db.Box(x0, y0, x0 + nm(w), y0 + nm(l))
    plates = {"met4": cap.enlarged(-100), "met3": cap.enlarged(200)}
    cell.shapes(layer(cell, "capm")).insert(cap)
    for name, area in plates.items():
        cell.shapes(layer(cell, name)).insert(area)
    for cut in cuts(cap.left, cap.bottom, cap.right, cap.top, 200, 200, 200):
        cell.shapes(layer(cell, "via3")).insert(cut)
    return ({nets[0]: plates["met4"].to_dtype(DBU), nets[1]: plates["met3"].to_dtype(DBU)},
            cap.to_dtype(DBU))


# high-resistance poly

def res_unit(cell, width, l, x, y):
    top = y + l
    box(cell, "poly", x, y - HEAD, x + width, top + HEAD)
    box(cell, "poly_res", x, y, x + width, top)
    slots = [0.08] if width < 1 else [0.285 + 0.71 * k for k in range(8)]
    heads = []
    for edge, side in ((y, -1), (top, 1)):
        for slot in slots:
            box(cell, "licon", x + slot, edge, x + slot + 0.19, edge + 2.0 * side)
        box(cell, "li", x, edge - 0.08 * side, x + width, edge + HEAD * side)
        metal = box(cell, "met1", x, edge - 0.05 * side, x + width, edge + (HEAD - 0.03) * side)
        fill(cell, "mcon", metal.enlarged(-0.06, -0.06), 0.17, 0.19, 0)
        heads.append(metal)
    return heads


def implants(cell, poly):
    for name, grow in (("rpm", 0.2), ("psdm", 0.11), ("npc", 0.095)):
        cell.shapes(layer(cell, name)).insert(poly.sized(round((grow + 1.0) / DBU)).sized(-round(1.0 / DBU)))


def folded(cell, l, pieces, x0, y0):
    length = snap(l / pieces)
    if abs(length * pieces - l) > 1e-6 or pieces % 2:
        raise ValueError("a folded resistor needs an even number of pieces on the 5 nm grid")
    poly, heads = db.Region(), []
    for piece in range(pieces):
        x = x0 + piece * NULL_PITCH
        heads.append(res_unit(cell, 0.35, length, x, y0))
        poly.insert(db.DBox(x, y0 - HEAD, x + 0.35, y0 + length + HEAD).to_itype(DBU))

    # pieces joined at alternate ends
    for piece in range(pieces - 1):
        side = 1 - piece % 2
        left, right = heads[piece][side], heads[piece + 1][side]
        box(cell, "met1", left.left, left.bottom, right.right, left.top)
    implants(cell, poly)
    return heads[0][0], heads[-1][0], poly.bbox().to_dtype(DBU)


def tap_ring(cell, outline):
    ring = outline.sized(round((CLEARANCE + 0.5) / DBU)) - outline.sized(round(CLEARANCE / DBU))
    cell.shapes(layer(cell, "psdm")).insert(ring.sized(round(0.125 / DBU)))
    for name in ("tap", "li", "met1"):
        cell.shapes(layer(cell, name)).insert(ring)
    for piece in ring.decompose_convex():
        area = piece.bbox().to_dtype(DBU)
        fill(cell, "licon", area, 0.17, 0.17, 0.165)
        fill(cell, "mcon", area, 0.17, 0.19, 0.165)


def lane(head, side, string):
    edge = head.bottom + 0.05 if side > 0 else head.top - 0.05
    near, far = edge + side * (0.25 + 0.95 * string), edge + side * (0.85 + 0.95 * string)
    return db.DBox(head.left, min(near, far), head.right, max(near, far))


def strings(cell, origin):
    x0, y0 = origin
    pitch = WIDTH + GAP
    lower = y0 + BASE_UNIT + 2 * HEAD + STEP_GAP
    upper = lower + STEP_UNIT + 2 * HEAD + STEP_GAP
    steps = ["t0"] + [f"t{k}" for k in range(1, 15)] + ["top"]
    rows = [("base", BASE, BASE_UNIT, y0, 1, ["t0", "b1", "b2", "b3", "bottom"]),
            ("lower", STEPS, STEP_UNIT, lower, -1, steps), ("upper", STEPS, STEP_UNIT, upper, 1, steps)]
    names = ("r5", "r6")
    poly, tracks, dummies, placed = db.Region(), {name: {} for name in names}, [], {}

    for row, pattern, l, y, near, nodes in rows:
        units = {"A": [], "B": []}
        for slot, kind in enumerate(pattern):
            x = x0 + slot * pitch
            heads = res_unit(cell, WIDTH, l, x, y)
            poly.insert(db.DBox(x, y - HEAD, x + WIDTH, y + l + HEAD).to_itype(DBU))
            (dummies if kind == "D" else units[kind]).append(heads)
        placed[row] = units

        # units in series, turning at each end: node j lies on the near side for even j
        # the upper row meets the lower one head to head at the odd nodes, which need no second track
        for string, kind in enumerate("AB"):
            chain = units[kind]
            for j, node in enumerate(nodes):
                side = near if j % 2 == 0 else -near
                if row == "upper" and side < 0:
                    continue
                heads = [chain[k][side > 0] for k in (j - 1, j) if 0 <= k < len(chain)]
                track = lane(heads[0], side, string)
                for head in heads:
                    fill(cell, "via", db.DBox(head.left, track.bottom, head.right, track.top), 0.15, 0.17, 0.085)
                track = box(cell, "met2", min(h.left for h in heads), track.bottom, max(h.right for h in heads), track.top)
                tracks[names[string]].setdefault(node, []).append(track)

    # t0 joins the base row to the steps, so the first units of each string share a slot
    for kind in "AB":
        low, high = placed["base"][kind][0][1], placed["lower"][kind][0][0]
        box(cell, "met1", low.left, low.top, low.right, high.bottom)

    # step rows head to head
    for kind in "AB":
        for low, high in zip(placed["lower"][kind], placed["upper"][kind]):
            box(cell, "met1", low[1].left, low[1].top, low[1].right, high[0].bottom)

    # dummies, both heads out to the ring
    tap_ring(cell, poly)
    reach = CLEARANCE + 0.25
    for heads in dummies:
        for head in heads:
            left = head.left - reach if head.left == x0 else head.left
            box(cell, "met1", left, head.bottom, head.right + reach * (head.left != x0), head.top)
    implants(cell, poly)
    return tracks, poly.bbox().to_dtype(DBU)


# tap trees and inverters

def join(cell, lower, upper, nets):
    centre = lower[1].center().x
    risers = {}
    for net, offset in nets:
        levels = [ports[net].center().y for ports, _ in (lower, upper)]
        riser = db.DBox(centre + offset - 0.2, levels[0], centre + offset + 0.2, levels[0])
        for level in levels:
            riser = drop(cell, riser, level)
        risers[net] = riser
    return risers


def mux2(cell, origin, nets):
    a, b, y, s, sb = nets
    lower = matched_row(cell, NFET_LVT, 10, 0.15, "ABBAABBA", {"A": (a, sb, y), "B": (b, s, y)}, "vss", origin)
    upper = matched_row(cell, PFET_LVT, 12, 0.35, "ABBAABBA", {"A": (a, s, y), "B": (b, sb, y)}, "vdd",
                        (origin[0], lower[1].top + ROW_GAP))
    risers = join(cell, lower, upper, [(net, MUX_RISERS[key]) for key, net in zip(("a", "b", "y", "s", "sb"), nets)])
    return risers, lower[1] + upper[1]


def tree(cell, origin, inputs, output, selects, reach):
    x0, y0 = origin
    names = {(0, k): net for k, net in enumerate(inputs)}
    names.update({(level, k): f"{output}.{level}.{k}" for level in (1, 2, 3) for k in range(16 >> level)})
    names[4, 0] = output
    lines = [*selects[0], 1, 2, 3, *(net for pair in selects[1:] for net in pair)]
    channel = {net: lines.index(level) for (level, _), net in names.items() if level in lines}
    channel.update({net: i for i, net in enumerate(lines) if net not in (1, 2, 3)})

    # bit 0 row, inputs down to the edge and the rest up to the channel
    ports, rows, wires = {}, [], {}
    for i in range(8):
        nets = (names[0, 2 * i], names[0, 2 * i + 1], names[1, i], *selects[0])
        risers, outline = mux2(cell, (x0 + SLOT * i + MUX_LEFT, y0), nets)
        for net, riser in risers.items():
            if net in inputs:
                ports[net] = box(cell, "met3", riser.left, y0, riser.right, riser.bottom)
            else:
                wires.setdefault(net, []).append(riser)
    rows.append(db.DBox(x0, y0, outline.right, outline.top))

    # upper row in the order of its inputs, slot k on bit 1 plus the trailing ones of k
    base = rows[0].top + MARGIN + 0.15
    upper = base + CHANNEL * (len(lines) - 1) + 0.15 + MARGIN
    for slot in range(7):
        level = (slot ^ (slot + 1)).bit_length() + 1
        index = slot >> (level - 1)
        nets = (names[level - 1, 2 * index], names[level - 1, 2 * index + 1], names[level, index], *selects[level - 1])
        risers, outline = mux2(cell, (x0 + SLOT * slot + MUX_LEFT, upper), nets)
        for net, riser in risers.items():
            if net == output:
                ports[net] = box(cell, "met3", riser.left, riser.top, riser.right, outline.top)
            else:
                wires.setdefault(net, []).append(riser)
    rows.append(db.DBox(x0, upper, rows[0].right, outline.top))

    # channel tracks
    for net, risers in wires.items():
        y = base + CHANNEL * channel[net]
        if net in lines:
            ports[net] = box(cell, "met2", x0 - reach, y - 0.15, rows[0].right, y + 0.15)
        else:
            box(cell, "met2", min(r.left for r in risers), y - 0.15, max(r.right for r in risers), y + 0.15)
        for riser in risers:
            drop(cell, riser, y)

    # supply straps on the ring sides, vdd joined at the left end and vss at the right
    left, right = x0 - reach - 0.5 - SPINE, rows[0].right + 0.5 + SPINE
    for row in rows:
        box(cell, "met1", x0 - reach, row.bottom, right, row.bottom + STRAP)
        box(cell, "met1", left, row.top - STRAP, row.right, row.top)
    ports["vdd"] = box(cell, "met1", left, rows[0].top - STRAP, left + SPINE, rows[1].top)
    ports["vss"] = box(cell, "met1", right - SPINE, rows[0].bottom, right, rows[1].bottom + STRAP)
    return ports, rows


def inverters(cell, origin, nets, top):
    x, y0 = origin
    risers = {}
    for a, y in nets:
        lower = mos(cell, NFET, 0.5, 0.5, (x, y0), (y, a, "vss", "vss"))
        upper = mos(cell, PFET, 1, 0.5, (x, lower[1].top + ROW_GAP), (y, a, "vdd", "vdd"))
        risers.update(join(cell, lower, upper, [(a, -0.45), (y, 0.45)]))
        x = lower[1].right

    # pfet rings up to the tree's vdd strap, nfet rings on its vss strap
    box(cell, "met1", origin[0], upper[1].top - STRAP, origin[0] + STRAP, top)
    return risers


# sinking side: xccii3, xturn4 and the z- stack of ccii3

TAIL = (PFET, 8, 2)
INPUT = (PFET_LVT, 8, 0.5)
LOAD = (NFET, 4, 1.5)
QUIET = (PFET, 24, 2)
BIAS_SOURCE = (PFET, 4, 2)
BIAS_DIODE = (NFET, 0.42, 8)
OUT = (NFET, 8, 4)
CASCODE = (NFET_LVT, 32, 0.5)
OFF = (NFET, 0.42, 0.15)
SINK_CAP = 19
SINK_NULL = 38
CONVEYORS = {"xccii3": ("x3", "vrefp", "top6"), "xturn4": ("hold4", "vref", "top6")}

# sinking side wiring, in um from its left edge: a met2 trunk from low to high on the net's track, and
# a met3 riser at x from each end, a row's track or the miller pad, null resistor end or input well ring
LOWS = {"xccii3.lowx": (3, 14.7), "xccii3.lowz": (3, 16.1), "low3": (3, 15.4),
        "xturn4.lowx": (4, 55.56), "xturn4.lowz": (4, 54.86)}
TRUNKS = {
    "xccii3.drive": (17.92, 43.14, [("out3", 24.0), ("load3", 27.53), ("off", 42.94), ("in3", 18.12), ("cap3", 29.05)]),
    "xccii3.load": (18.62, 44.54, [("load3", 29.53), ("off", 44.34), ("in3", 18.82)]),
    "x3": (0.0, 54.275, [("cascodes3", 20.55), ("off", 45.74), ("quiet3", 31.35), ("in3", 17.42), ("null3", 54.075)]),
    "xccii3.cascode": (9.6, 32.26, [("cascodes3", 18.45), ("diode3", 32.06), ("bias", 9.8)]),
    "xccii3.tail": (11.3, 14.41, [("tails", 11.5), ("well3", 14.21)]),
    "vrefp": (0.0, 16.92, [("in3", 16.72)]),
    "xturn4.drive": (25.24, 55.95, [("out4", 40.42), ("load4", 28.33), ("off", 43.64), ("in4", 25.44), ("cap4", 55.75)]),
    "xturn4.load": (25.94, 45.24, [("load4", 30.63), ("off", 45.04), ("in4", 26.14)]),
    "hold4": (24.54, 80.975, [("cascodes4", 50.81), ("off", 48.24), ("quiet4", 49.37), ("in4", 24.74), ("null4", 80.775)]),
    "xturn4.cascode": (8.9, 49.86, [("cascodes4", 49.66), ("diode4", 32.81), ("bias", 9.1)]),
    "xturn4.tail": (10.6, 21.73, [("tails", 10.8), ("well4", 21.53)]),
    "vref": (0.0, 24.24, [("in4", 24.04)]),
    "cascode3": (8.2, 33.71, [("cascodes3", 17.75), ("diode3z", 33.51), ("bias", 8.4)]),
    "top6": (0.0, 51.71, [("cascodes3", 19.85), ("cascodes4", 51.51), ("quiet3", 34.9), ("quiet4", 39.72)]),
    "hold3": (0.0, 15.6, [("cascodes3", 14.7), ("quiet3", 15.4)]),
    "enb": (46.24, 80.975, [("off", 46.44)]),
    "vbp": (0.0, 21.0, [("tails", 7.0), ("bias", 7.7), ("quiet3", 20.8)]),
}


def miller(cell, origin, floor, drive, mid):
    plates, cap = mim(cell, SINK_CAP, SINK_CAP, (origin[0] + 2.3, floor), (drive, mid))
    tab = cap.bottom + 0.7
    box(cell, "met4", cap.left - 2.1, tab - 0.5, cap.left + 0.5, tab + 0.5)
    box(cell, "via3", cap.left - 1.9, tab - 0.1, cap.left - 1.7, tab + 0.1)
    pad = box(cell, "met3", cap.left - 2.1, tab - 0.3, cap.left - 1.5, tab + 0.3)

    # mid from the bottom plate to the first head
    start, end, outline = folded(cell, SINK_NULL, 4, cap.right + 1.5, origin[1] + 0.2 + HEAD)
    centre = start.center()
    box(cell, "met3", plates[mid].right - 0.5, centre.y - 0.2, centre.x + 0.2, centre.y + 0.2)
    via(cell, centre.x, centre.y, "met1", "met3", {"met2": 0.185})
    outline = db.DBox(origin[0], plates[mid].bottom, outline.right, plates[mid].top)
    return pad, end, outline


def draw(spec, pattern, devices, body):
    kind, w, l = spec
    return lambda cell, at: matched_row(cell, kind, w, l, pattern, devices, body, at)


def inner_nets(conveyor):
    x, vin, z = CONVEYORS[conveyor]
    inner = ("drive", "load", "tail", "quiet", "cascode", "lowx", "lowz", "cancel", "mid")
    return {**{net: f"{conveyor}.{net}" for net in inner}, "x": x, "vin": vin, "z": z}


def place(cell, rows, columns, x, y, gap=0):
    right, top = x - gap, y
    for column in columns:
        left, level = right + gap, y
        for name, drawing in column:
            rows[name] = drawing(cell, (left, level))
            level = rows[name][1].top + gap
            right = max(right, rows[name][1].right)
        top = max(top, level - gap)
    return db.DBox(x, y, right, top)


def sink(cell, origin):
    a, b = inner_nets("xccii3"), inner_nets("xturn4")
    vss, vdd, vbp, enb = "vss", "vdd", "vbp", "enb"
    x0, y0 = origin
    start, rows = x0 + RAIL - RING, {}

    # output rows under their cascodes, in the same order
    band = place(cell, rows, [
        [("out3", draw(OUT, "DABCCBAD", {"A": (a["lowx"], a["drive"], vss), "B": (a["lowz"], a["drive"], vss),
                                         "C": ("low3", a["drive"], vss)}, vss))],
        [("out4", draw(OUT, "DABBAD", {"A": (b["lowx"], b["drive"], vss), "B": (b["lowz"], b["drive"], vss)}, vss))],
    ], start, y0 + RAIL - RING)
    band = place(cell, rows, [
        [("cascodes3", draw(CASCODE, "DABCCBAABCCBAD", {"A": (a["x"], a["cascode"], a["lowx"]),
                                                       "B": (a["z"], a["cascode"], a["lowz"]),
                                                       "C": ("hold3", "cascode3", "low3")}, vss))],
        [(f"load{k}", draw(LOAD, "ABBA", {"A": (n["load"], n["load"], vss), "B": (n["drive"], n["load"], vss)}, vss))
         for k, n in ((3, a), (4, b))],
        [(name, draw(BIAS_DIODE, "A", {"A": (net, net, vss)}, vss))
         for name, net in (("diode3", a["cascode"]), ("diode4", b["cascode"]), ("diode3z", "cascode3"))],
        [("off", draw(OFF, "ABCEFG", {letter: (n[net], enb, vss) for letter, (n, net) in
                                      zip("ABCEFG", [(n, net) for n in (a, b) for net in ("drive", "load", "x")])}, vss))],
        [("cascodes4", draw(CASCODE, "DABBAABBAD", {"A": (b["x"], b["cascode"], b["lowx"]),
                                                   "B": (b["z"], b["cascode"], b["lowz"])}, vss))],
    ], start, band.top)
    lower = band.top

    # pfet rows over the first channel, its tracks from the bottom up
    order = ["enb", "top6", a["cascode"], "hold3", "cascode3", b["cascode"], a["x"], a["load"], b["x"], b["load"],
             a["drive"], b["drive"]]
    tracks = {net: lower + 0.35 + TRACK_PITCH * k for k, net in enumerate(order)}
    quiet = {"Q": ("quiet", vbp, vdd), "R": ("x", vbp, "quiet"), "C": ("cancel", vbp, vdd), "S": ("z", vbp, "cancel")}
    stacks = {k: {letter: tuple(n.get(net, net) for net in ends) for letter, ends in quiet.items()} for k, n in ((3, a), (4, b))}
    stacks[3].update({"K": ("cancel3", vbp, vdd), "T": ("hold3", vbp, "cancel3")})
    band = place(cell, rows, [
        [("quiet3", draw(QUIET, "DQRCSKTTKSCRQD", stacks[3], vdd))],
        [("quiet4", draw(QUIET, "DQRCSSCRQD", stacks[4], vdd))],
    ], start, lower + TRACK_PITCH * len(order) + 0.2)

    # quiet4 takes vbp from the gate track of quiet3, as a riser of its own would sit under a cap
    gates = [rows[name][0][vbp] for name in ("quiet3", "quiet4")]
    box(cell, "met2", gates[0].right - 0.1, gates[0].bottom, gates[1].left + 0.1, gates[0].top)

    # bias sources on the vdd spine, input pairs in wells of their own, then the miller caps
    order = [a["tail"], b["tail"], vbp, "vrefp", "vref"]
    tracks.update({net: band.top + 0.35 + TRACK_PITCH * k for k, net in enumerate(order)})
    upper = band.top + max(WELL_SPACE, TRACK_PITCH * len(order) + 0.2)
    band = place(cell, rows, [
        [("tails", draw(TAIL, "AABB", {"A": (a["tail"], vbp, vdd), "B": (b["tail"], vbp, vdd)}, vdd)),
         ("bias", draw(BIAS_SOURCE, "ABC", {"A": (a["cascode"], vbp, vdd), "B": (b["cascode"], vbp, vdd),
                                            "C": ("cascode3", vbp, vdd)}, vdd))],
    ], start, upper)
    inputs = {"A": ("load", "x", "tail"), "B": ("drive", "vin", "tail")}
    band = place(cell, rows, [
        [(f"in{k}", draw(INPUT, "ABBA", {letter: tuple(n[net] for net in ends) for letter, ends in inputs.items()}, n["tail"]))]
        for k, n in ((3, a), (4, b))
    ], band.right + WELL_SPACE, upper, WELL_SPACE)

    # the caps reach down over the quiet rows, capm.11 clear of the top6 riser ends there
    floor = rows["quiet3"][0]["top6"].center().y + 0.2 + CAP_SPACE
    x, blocks = band.right + WELL_SPACE, {}
    for k, n in ((3, a), (4, b)):
        blocks[k] = miller(cell, (x, upper), floor, n["drive"], n["mid"])
        x = blocks[k][2].right + 1.0
    outlines = [block[2] for block in blocks.values()] + [row[1] for row in rows.values()]
    top, right = max(area.top for area in outlines) + 0.5, max(area.right for area in outlines) + 0.5

    # cascode sources straight up from the output rows
    for net, (k, x) in LOWS.items():
        levels = [rows[name][0][net].center().y for name in (f"out{k}", f"cascodes{k}")]
        box(cell, "met3", x0 + x - 0.2, levels[0] - 0.2, x0 + x + 0.2, levels[1] + 0.2)
        for level in levels:
            via(cell, x0 + x, level, "met2", "met3")

    # trunks and risers
    ends = {}
    for k, n in ((3, a), (4, b)):
        pad, null, _ = blocks[k]
        ends.update({f"cap{k}": ("met3", pad), f"null{k}": ("met1", null),
                     f"well{k}": ("met1", rows[f"in{k}"][0][n["tail"]])})
    ports = {}
    for net, (low, high, risers) in TRUNKS.items():
        y = tracks[net]
        ports[net] = box(cell, "met2", x0 + low, y - 0.15, x0 + high, y + 0.15)
        for name, x in risers:
            metal, area = ends.get(name) or ("met2", rows[name][0][net])
            level = area.center().y
            box(cell, "met3", x0 + x - 0.2, min(level, y) - 0.2, x0 + x + 0.2, max(level, y) + 0.2)
            via(cell, x0 + x, level, metal, "met3", {"met2": 0.185} if metal == "met1" else None)
            via(cell, x0 + x, y, "met2", "met3")

    # rails, vss along the bottom and vdd along the top, each with a spine up the left
    ports[vss] = box(cell, "met1", x0, y0, right, y0 + RAIL)
    box(cell, "met1", x0, y0, x0 + RAIL, lower)
    ports[vdd] = box(cell, "met1", x0, top, right, top + RAIL)
    box(cell, "met1", x0, rows["quiet3"][1].bottom, x0 + RAIL, top)
    return ports, db.DBox(x0, y0, right, top + RAIL)


# sourcing side: xccii4, xturn3 and the z- stack of ccii4

# drain, gate, source, w, l as in ip/output_pair.spice
DEVICES = {
    "xtail": ("tail", "vbn", "vss", 8, 2),
    "xin1": ("load", "fb", "tail", 2, 1),
    "xin2": ("drive", "vref", "tail", 2, 1),
    "xload1": ("load", "load", "vdd", 8, 1.5),
    "xload2": ("drive", "load", "vdd", 8, 1.5),
    "xquiet1": ("quiet", "vbn", "vss", 12, 4),
    "xquiet2": ("x", "vref", "quiet", 8, 1),
    "xbiassink": ("cascode", "vbn", "vss", 2, 2),
    "xbiasdiode": ("cascode", "cascode", "vdd", 0.42, 4),
    "xout": ("highx", "drive", "vdd", 48, 4),
    "xoutcascode": ("x", "cascode", "highx", 64, 0.5),
    "xcopy": ("highz", "drive", "vdd", 48, 4),
    "xcopycascode": ("z", "cascode", "highz", 64, 0.5),
    "xcancel1": ("cancel", "vbn", "vss", 12, 4),
    "xcancel2": ("z", "vref", "cancel", 8, 1),
    "xoff1": ("drive", "en", "vdd", 0.42, 0.15),
    "xoff2": ("load", "en", "vdd", 0.42, 0.15),
    "xcopy4": ("high4", "drive", "vdd", 48, 4),
    "xcascode4": ("hold4", "cascode4", "high4", 64, 0.5),
    "xbiassink4": ("cascode4", "vbn", "vss", 2, 2),
    "xbiasdiode4": ("cascode4", "cascode4", "vdd", 0.42, 4),
    "xcancel4a": ("cancel4", "vbn", "vss", 12, 4),
    "xcancel4b": ("hold4", "vref", "cancel4", 8, 1),
}
SOURCE_CAP = 31.1
SOURCE_NULL = 35
STACK = ("xcopy4", "xcascode4", "xbiassink4", "xbiasdiode4", "xcancel4a", "xcancel4b")

# rows from the bottom; the z- stack of ccii4 takes letter C, and the tail four letters to keep one finger width
ROWS = [
    (NFET, "DABCCBAD", {"A": "xquiet1", "B": "xcancel1", "C": "xcancel4a"}),
    (NFET_LVT, "D" + "ABCCBA" * 2 + "D", {"A": "xquiet2", "B": "xcancel2", "C": "xcancel4b"}),
    (NFET, "BAEFGC", {"A": "xtail", "E": "xtail", "F": "xtail", "G": "xtail", "B": "xbiassink", "C": "xbiassink4"}),
    (NFET_LVT, "DABBAD", {"A": "xin1", "B": "xin2"}),
    (PFET_LVT, "DABBAABBAD", {"A": "xload1", "B": "xload2"}),
    (PFET, "AB", {"A": "xoff1", "B": "xoff2"}),
    (PFET_LVT, "AC", {"A": "xbiasdiode", "C": "xbiasdiode4"}),
    (PFET_LVT, "DABCCBAD", {"A": "xout", "B": "xcopy", "C": "xcopy4"}),
    (PFET_LVT, "D" + "ABCCBA" * 4 + "D", {"A": "xoutcascode", "B": "xcopycascode", "C": "xcascode4"}),
]
PADS = {"met1": 0.2, "met2": 0.2, "met3": 0.3}


def conveyor(cell, origin, nets, with_stack):
    x0, y = origin
    rows, points, tracks = [], {}, []
    for kind, pattern, letters in ROWS:
        letters = {key: name for key, name in letters.items() if with_stack or name not in STACK}
        pattern = "".join(key for key in pattern if key == "D" or key in letters)
        share = [list(letters.values()).count(name) for name in letters.values()]
        (w, l), = {(DEVICES[name][3] / count, DEVICES[name][4]) for name, count in zip(letters.values(), share)}
        body = "vss" if "nfet" in kind else "vdd"
        if rows and rows[-1][0] != body:
            y += ROW_GAP
        devices = {key: tuple(nets.get(net, net) for net in DEVICES[name][:3]) for key, name in letters.items()}
        ports, outline = matched_row(cell, kind, w, l, pattern, devices, body, (x0, y))
        rows.append((body, outline))
        for net, track in ports.items():
            if net != body:
                points.setdefault(net, []).append(track.center().y)
                tracks.append((net, track))
        y = outline.top
    bottom = rows[0][1].bottom

    # the resistor right of the narrow rows, folded to clear the output row, and the cap over it
    middle = max(outline.right for _, outline in rows[1:-2])
    res_left, res_bottom = middle + RES_CLEARANCE, rows[0][1].top + RES_CLEARANCE + HEAD
    room = rows[-2][1].bottom - RES_CLEARANCE - 2 * HEAD - res_bottom
    units = next(count for count in range(2, 100, 2) if SOURCE_NULL / count <= room)
    cap_bottom = res_bottom - 0.5
    ytab = cap_bottom + SOURCE_CAP - 1.0
    channel = rows[1][1].top
    points[nets.get("drive", "drive")].append(ytab)
    points[nets["x"]].append(channel)

    # risers, ports down to the bottom and short nets sharing lanes
    for net in set(nets.values()) & set(points):
        points[net].append(bottom)

    # port lanes in this order, so that a bias line runs between any two of x, z and hold4
    order = [nets[key] for key in ("x", "vbn", "z", "vref", "hold4", "en") if key in nets]
    rank = {net: order.index(net) if net in order else len(order) for net in points}
    lanes, lane_of = [], {}
    for net in sorted(points, key=lambda net: (min(points[net]), rank[net], -max(points[net]))):
        low, high = min(points[net]), max(points[net])
        free = [i for i, end in enumerate(lanes) if end + 1.0 < low]
        index = free[0] if free else len(lanes)
        lanes[index:index + 1] = [high]
        lane_of[net] = x0 + BAND + LANE * index
    risers = {}
    for net, x in lane_of.items():
        low, high = min(points[net]), max(points[net])
        risers[net] = box(cell, "met3", x - 0.2, low - 0.2, x + 0.2, high + 0.2)
    for net, track in tracks:
        x, y = lane_of[net], track.center().y
        if x + 0.2 > track.right:
            box(cell, "met2", track.right - 0.1, track.bottom, x + 0.2, track.top)
        via(cell, x, y, "met2", "met3")

    # miller cap right of the risers, its top plate to drive on met4
    band = x0 + BAND + LANE * (len(lanes) - 1) + 0.2
    cap_left = max(band + CAP_SPACE, res_left + NULL_PITCH * units + 0.5 - SOURCE_CAP)
    _, cap = mim(cell, SOURCE_CAP, SOURCE_CAP, (cap_left, cap_bottom), ("drive", "mid"))
    tab = lane_of[nets.get("drive", "drive")]
    box(cell, "met4", tab - 0.3, ytab - 0.5, cap.left + 0.5, ytab + 0.5)
    box(cell, "via3", tab - 0.1, ytab - 0.1, tab + 0.1, ytab + 0.1)
    mid, end, _ = folded(cell, SOURCE_NULL, units, res_left, res_bottom)

    # mid up to the bottom plate, x along a channel to its riser
    ymid = snap(mid.center().y)
    via(cell, snap(mid.center().x), ymid, "met1", "met3", PADS)
    box(cell, "met3", mid.center().x - 0.3, ymid, mid.center().x + 0.3, cap.bottom + 0.5)
    x = lane_of[nets["x"]]
    via(cell, snap(end.center().x), ymid, "met1", "met2", {metal: PADS[metal] for metal in ("met1", "met2")})
    box(cell, "met2", end.center().x - 0.2, channel - 0.15, end.center().x + 0.2, ymid)
    box(cell, "met2", x - 0.2, channel - 0.15, end.center().x + 0.2, channel + 0.15)
    via(cell, x, channel, "met2", "met3")

    right = max(max(outline.right for _, outline in rows), cap.right + 0.2)
    return {net: risers[net] for net in set(nets.values()) & set(risers)}, rows, right


def source_side(cell, origin):
    x0, y0 = origin

    # enb and vbp reach no device on this side and only cross it as bus tracks
    shared = ["vbn", "vref", "en", "top5", "enb", "vbp"]
    bus_top = y0 + BUS * len(shared) + 0.3
    columns, left = [], x0
    for nets, with_stack in (({"x": "x4", "fb": "x4", "z": "top5", "hold4": "hold4"}, True),
                             ({"x": "hold3", "fb": "hold3", "z": "top5"}, False)):
        nets.update(vbn="vbn", vref="vref", en="en")
        risers, rows, right = conveyor(cell, (left, bus_top), nets, with_stack)
        columns.append((risers, rows))
        left = right + WELL_SPACE
    right = left - WELL_SPACE

    # bus for the shared ports, private ports down to the bottom edge
    ports = {}
    for i, net in enumerate(shared):
        y = y0 + BUS * i + 0.35
        ports[net] = box(cell, "met2", x0, y - 0.15, right, y + 0.15)
        for risers, _ in columns:
            if net in risers:
                x = risers[net].center().x
                box(cell, "met3", x - 0.2, y - 0.2, x + 0.2, risers[net].top)
                via(cell, x, y, "met2", "met3")
    for risers, _ in columns:
        for net, riser in risers.items():
            if net not in shared:
                ports[net] = box(cell, "met3", riser.left, y0, riser.right, riser.top)

    # rails on the outer rings
    top = max(rows[-1][1].top for _, rows in columns)
    ports["vss"] = box(cell, "met1", x0, bus_top, right, bus_top + 0.41)
    ports["vdd"] = box(cell, "met1", x0, top - 0.41, right, top)
    for _, rows in columns:
        ring = rows[-1][1]
        box(cell, "met1", ring.left, ring.top - 0.41, ring.left + 0.41, top)
    return ports, db.DBox(x0, y0, right, top)


# output pair

PINS = ("sg", "x3", "x4", "vrefp", "vbn", "vref", "en", "vbp")


def output_pair(cell):
    # bus along the bottom, the source's own tracks on top of it
    # nets on one track end apart, and the loop nodes get short ports or bias lines as neighbours to cut coupling
    lower = [["top6"], ["vrefp"], ["sg", "hold3"], ["x3", "hold4"], ["x4"]]
    upper = ["vbn", "vref", "en", "top5", "enb", "vbp"]
    bus = {net: 0.35 + BUS * k for k, nets in enumerate(lower + [[net] for net in upper]) for net in nets}
    base = BUS * len(lower)

    # sides, sink on the left and source on the right
    channel = 4.2
    sink_ports, sink_box = sink(cell, (9.5, base + 4.5))
    source_x = 100.0
    source_ports, source_box = source_side(cell, (source_x, base))

    # strings over the sides, trees over the strings, r6 one resistor to the right
    x5 = 17.5
    y_strings = sink_box.top + 5.05
    taps, poly = strings(cell, (x5, y_strings))
    y5 = poly.top + CLEARANCE + 0.5 + 2.0
    selects = [(f"trim{bit}", f"trim{bit}b") for bit in range(4)]
    tree5, rows5 = tree(cell, (x5, y5), [f"p{k}" for k in range(15)] + ["top5"], "outp", selects, REACH)
    x6, y6 = x5 + WIDTH + GAP, rows5[1].top + 1.5
    tree6, rows6 = tree(cell, (x6, y6), [f"n{k}" for k in range(15)] + ["top6"], "outn", selects, REACH + x6 - x5)
    inverted = inverters(cell, (x5 - REACH, y5), [("en", "enb")] + selects, rows5[0].top)

    # tap strips up to the tree inputs
    # the strip of an even tap is the only joint between the outer heads of the two step rows
    for string, ports, prefix in (("r5", tree5, "p"), ("r6", tree6, "n")):
        for k in range(15):
            riser = ports[f"{prefix}{k}"]
            for track in taps[string][f"t{k}"]:
                riser = drop(cell, riser, track.center().y)
    top5 = drop(cell, tree5["top5"], taps["r5"]["top"][0].center().y)
    top6 = drop(cell, tree6["top6"], taps["r6"]["top"][0].center().y)

    # trim lines to both trees
    for bit in selects:
        for net in bit:
            drop(cell, drop(cell, inverted[net], tree5[net].center().y), tree6[net].center().y)

    # outputs up to the top edge
    top = rows6[1].top
    outputs = {net: box(cell, "met3", riser.left, riser.bottom, riser.right, top)
               for net, riser in (("outp", tree5["outp"]), ("outn", tree6["outn"]))}

    # sg from the string bottoms along the base row, then down the left channel
    level = taps["r5"]["t0"][0].bottom - 1.0
    for string in ("r5", "r6"):
        strip = taps[string]["bottom"][0]
        drop(cell, db.DBox(strip.center().x - 0.2, level - 0.2, strip.center().x + 0.2, level + 0.2), strip.center().y)
    box(cell, "met3", channel - 0.2, level - 0.2, taps["r5"]["bottom"][0].center().x + 0.2, level + 0.2)
    risers = {"sg": db.DBox(channel - 0.2, level, channel + 0.2, level)}

    # sink ports on the left edge out to the channel
    for k, net in enumerate(["x3", "vrefp", "top6", "vref", "hold3", "vbp"]):
        x = channel + BUS * (k + 1)
        track = sink_ports[net]
        box(cell, "met2", x - 0.2, track.bottom, track.left, track.top)
        risers[net + ".sink"] = drop(cell, db.DBox(x - 0.2, track.center().y, x + 0.2, track.center().y), track.center().y)

    # power-down switches in the gap between the sides
    gap = sink_box.right + 1.5
    offn, _ = mos(cell, NFET, 0.42, 0.15, (gap, sink_box.bottom), ("vbn", "enb", "vss", "vss"))
    offp, offp_box = mos(cell, PFET, 0.42, 0.15, (gap + 1.4, sink_box.top - 8.0), ("vbp", "en", "vdd", "vdd"))
    box(cell, "met1", offp_box.left, offp_box.top - RING, offp_box.left + RING, sink_box.top)

    # gap risers, each joining the sink's track, a switch and the bus
    gap_nets = {"hold4": (gap - 0.7, [sink_ports]), "enb": (offn["enb"].left + 0.3, [sink_ports, offn]),
                "vbn": (offn["vbn"].left + 1.0, [offn]), "en": (offp["en"].left + 0.3, [offp]),
                "vbp": (offp["vbp"].left + 1.0, [offp])}
    for net, (x, owners) in gap_nets.items():
        riser = db.DBox(x - 0.2, owners[-1][net].center().y, x + 0.2, owners[-1][net].center().y)
        for ports in owners:
            area = ports[net]
            box(cell, "met2", min(area.left, x - 0.2), area.bottom, max(area.right, x + 0.2), area.top)
            riser = drop(cell, riser, area.center().y)
        risers[net + ".gap"] = riser

    # source ports down to the bus
    for net in ("x4", "hold3", "hold4"):
        risers[net + ".source"] = source_ports[net]
    risers["en.inverter"], risers["enb.inverter"] = inverted["en"], inverted["enb"]
    risers["top5"], risers["top6"] = top5, top6
    ends = {net: [source_x + 0.5] for net in upper}
    for name, riser in risers.items():
        net = name.split(".")[0]
        drop(cell, riser, bus[net])
        ends.setdefault(net, []).append(riser.center().x)

    # each track from its pin or first riser to its last riser, the shared ones into the source's bus
    for net, xs in ends.items():
        left = 0 if net in PINS else min(xs) - 0.2
        box(cell, "met2", left, bus[net] - 0.15, max(xs) + 0.2, bus[net] + 0.15)

    # vss, sink to source along the bottom rails and up the right to the string ring
    rail = source_ports["vss"]
    box(cell, "met1", sink_box.right, rail.bottom, source_x, rail.top)
    strap = source_box.right + 2.0
    box(cell, "met1", rail.right, rail.bottom, strap + 1.0, rail.top)
    ring_bottom = y_strings + BASE_UNIT + HEAD + STEP_GAP - CLEARANCE - 0.25
    box(cell, "met1", strap, rail.bottom, strap + 1.0, ring_bottom)
    for ports, rows in ((tree5, rows5), (tree6, rows6)):
        spine = ports["vss"]
        box(cell, "met1", spine.left, poly.top + CLEARANCE + 0.25, spine.right, rows[0].bottom + STRAP)

    # vdd, sink to source over the gap and up the left to the trees
    joint = source_x - 2.5
    rail = source_ports["vdd"]
    box(cell, "met1", sink_box.right, sink_ports["vdd"].bottom, joint + 1.0, sink_ports["vdd"].top)
    box(cell, "met1", joint, sink_ports["vdd"].bottom, joint + 1.0, rail.top)
    box(cell, "met1", joint, rail.bottom, source_x, rail.top)
    spine = tree6["vdd"]
    box(cell, "met1", spine.left, sink_ports["vdd"].bottom, sink_ports["vdd"].left, sink_ports["vdd"].top)
    box(cell, "met1", spine.left, sink_ports["vdd"].bottom, spine.right, spine.top)

    # ports
    for net in PINS:
        label(cell, "met2", net, db.DBox(0.5, bus[net], 0.5, bus[net]))
    for bit in range(4):
        label(cell, "met3", f"trim{bit}", inverted[f"trim{bit}"])
    for net, area in outputs.items():
        label(cell, "met3", net, db.DBox(area.left, top - 0.4, area.right, top))
    label(cell, "met1", "vdd", db.DBox(spine.left, spine.top - 1.0, spine.right, spine.top))
    label(cell, "met1", "vss", db.DBox(strap, base + 20.0, strap + 1.0, base + 20.0))


layout = db.Layout()
layout.dbu = DBU
output_pair(layout.create_cell("output_pair"))
OUTPUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUTPUT))
