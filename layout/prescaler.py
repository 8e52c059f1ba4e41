# Prescaler layout: the kit's PCells in mirrored columns, one column a CML gate
#
# klayout -zz -r layout/prescaler.py -rd out=build/layout/prescaler.gds
# (KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout, so that the SG13_dev PCells load)
#
# Devices and their nets come from the schematic, cells/prescaler.spice. The floorplan below
# places them: a column a gate, rows from the tail up, the two halves of a pair mirrored about
# the column's centre. Every pin leaves its device sideways on Metal2 to a vertical Metal3 lane
# of its net at that side of the column; a net that leaves the side gets a horizontal Metal4
# track over the devices, and lanes drop a Via3 where they cross their track.

import os
import re

import klayout.db as db

SCHEMATIC = "cells/prescaler.spice"
CELL = "prescaler"
PORTS = ["vdd", "vss", "ckp", "ckn", "p0", "p1", "mi", "op", "on", "mo", "ib"]

# layers
ACTIV, GATPOLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
PIN, TEXT = 2, 25

# rules, um
CUT = 0.19
ENDCAP = 0.05
SIDE = 0.005
WIRE = 0.2
PITCH = 0.92          # lane and track pitch: coupling between long lanes, not the 0.41 that the rules allow, sets it
TRACK_SPACE = 0.7
ROW_GAP = 0.7         # between device rows: NWell to the hv NMOS below wants 0.62
LANE_GAP = 0.7        # body to its first lane
COLUMN_GAP = 0.6
TM_WIDTH = 1.64

FLOOR = {}


def um(value):
    """Database units on the kit's 5 nm grid."""
    return 5 * int(round(value * 200))


def grid(value):
    return um(value) / 1000


def box(x1, y1, x2, y2):
    return db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


# schematic


def read_schematic(path):
    devices = {}
    lines = open(path).read().replace("\n+", " ").splitlines()
    for line in lines:
        line = line.split("$")[0].strip()
        if not line.startswith("X"):
            continue
        words = line.split()
        name = words[0][1:]
        params = dict(w.split("=") for w in words if "=" in w)
        nodes = [w for w in words[1:] if "=" not in w]
        model = nodes.pop()
        devices[name] = (model, nodes, params)
    return devices


def microns(text):
    return float(text.rstrip("u"))


# device kinds: PCell, parameters and the pins in the placed cell's own coordinates


class Device:
    def __init__(self, layout, library, name, model, nodes, params):
        self.name = name
        self.model = model
        if model == "npn13G2":
            nx = int(params.get("Nx", 1))
            cell = pcell(layout, library, "npn13G2", {"Nx": nx})
            self.nets = dict(zip(("c", "b", "e", "sub"), nodes))
        elif model == "rppd":
            w, l = microns(params["w"]), microns(params["l"])
            cell = pcell(layout, library, "rppd", {"w": f"{w}u", "l": f"{l}u", "b": 0})
            self.nets = dict(zip(("a", "b", "sub"), nodes))
        elif model == "cap_cmim":
            w, l = microns(params["w"]), microns(params["l"])
            cell = pcell(layout, library, "cmim", {"w": f"{w}u", "l": f"{l}u"})
            self.nets = dict(zip(("top", "bot"), nodes))
        elif model in ("sg13_hv_nmos", "sg13_hv_pmos"):
            w, l = microns(params["w"]), microns(params["l"])
            kind = "nmosHV" if model == "sg13_hv_nmos" else "pmosHV"
            cell = pcell(layout, library, kind, {"w": f"{w}u", "l": f"{l}u", "ng": 1})
            self.nets = dict(zip(("d", "g", "s", "body"), nodes))
        elif model in ("ptap1", "ntap1"):
            cell = pcell(layout, library, model, {"w": "2u", "l": "2u"})
            self.nets = {"tap": nodes[0]}
        else:
            raise ValueError(f"{name}: no layout for model {model}")
        self.cell = cell
        # resistors up to the body's width lie across it, so that a row stays low
        self.turn = model == "rppd" and microns(params["l"]) <= 17
        bbox = cell.bbox().transformed(db.Trans(db.Trans.R90 if self.turn else db.Trans.R0))
        self.width = bbox.width() / 1000
        self.height = bbox.height() / 1000 + (0.4 if self.turn else 0.0)

    def shapes(self, layer):
        layout = self.cell.layout()
        index = layout.find_layer(*layer)
        if index is None:
            return []
        found = []
        it = self.cell.begin_shapes_rec(index)
        while not it.at_end():
            shape = it.shape()
            if not shape.is_text():
                b = shape.bbox().transformed(it.trans())
                found.append((b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000))
            it.next()
        return found


def pcell(layout, library, name, params):
    key = (name, tuple(sorted(params.items())))
    if key not in FLOOR:
        FLOOR[key] = layout.cell(layout.add_pcell_variant(library, library.layout().pcell_id(name), params))
    return FLOOR[key]


# drawing


class Drawing:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.m4 = []

    def rect(self, layer, b):
        self.top.shapes(self.layout.layer(*layer)).insert(b)

    def metal(self, level, x1, y1, x2, y2):
        b = box(x1, y1, x2, y2)
        self.rect(METAL[level], b)
        if level == 4:
            self.m4.append(b)

    def cut(self, level, x, y, along):
        """A via between metal level and level + 1, with end caps along the wire each side joins."""
        h = CUT / 2
        self.rect(VIA[level], box(x - h, y - h, x + h, y + h))
        for metal, direction in ((level, along[0]), (level + 1, along[1])):
            ex = h + (ENDCAP if direction == "x" else SIDE)
            ey = h + (ENDCAP if direction == "y" else SIDE)
            if metal == 1:
                ex, ey = max(ex, h + 0.01), max(ey, h + 0.01)
            self.metal(metal, x - ex, y - ey, x + ex, y + ey)

    def hwire(self, level, x1, x2, y, width=WIRE):
        self.metal(level, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)

    def vwire(self, level, x, y1, y2, width=WIRE):
        self.metal(level, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))

    def label(self, level, text, x, y):
        layer, _ = METAL[level]
        h = WIRE / 2
        self.rect((layer, PIN), box(x - h, y - h, x + h, y + h))
        self.top.shapes(self.layout.layer(layer, TEXT)).insert(db.Text(text, db.Trans(um(x), um(y))))


# pins: each is (net, level, x, y, side) where side is -1 (leaves left) or +1 (right); the
# Metal2 jog starts at (x, y)


def place(drawing, device, x, y, mirror):
    """Places device with its bbox's lower left at (x, y); mirror flips it about its own axis."""
    x, y = grid(x), grid(y)
    turn = db.Trans(db.Trans.R90 if device.turn else db.Trans.R0)
    if mirror:
        turn = db.Trans(db.Trans.M90) * turn
    bbox = device.cell.bbox().transformed(turn)
    trans = db.Trans(um(x) - bbox.left, um(y) - bbox.bottom) * turn
    drawing.top.insert(db.CellInstArray(device.cell.cell_index(), trans))
    device.trans = trans
    device.box = (x, y, x + device.width, y + device.height)


def shapes_at(device, layer):
    t = device.trans
    out = []
    for x1, y1, x2, y2 in device.shapes(layer):
        b = box(x1, y1, x2, y2).transformed(t)
        out.append((b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000))
    return out


def pins(drawing, device, side):
    """Draws each pin's way up to Metal2 and returns (net, x, y, side) where its jog starts."""
    out = []
    h = CUT / 2
    if device.model == "npn13G2":
        emitter = shapes_at(device, METAL[2])[0]
        ey = grid((emitter[1] + emitter[3]) / 2)
        strips = [s for s in shapes_at(device, METAL[1]) if s[2] - s[0] > 1.5]
        for strip in strips:
            pin = "c" if (strip[1] + strip[3]) / 2 > ey else "b"
            sy = grid((strip[1] + strip[3]) / 2)
            sx = grid(strip[0] + 0.06 + h if side < 0 else strip[2] - 0.06 - h)
            drawing.cut(1, sx, sy, ("x", "x"))
            out.append((device.nets[pin], sx, sy))
        ex = emitter[0] if side < 0 else emitter[2]
        out.append((device.nets["e"], ex - side * 0.1, ey))
    elif device.model == "rppd" and device.turn:
        # The inner head's jog runs above the body and the outer head, from an M1 stub.
        heads = sorted(shapes_at(device, METAL[1]), key=lambda s: s[0])
        outer, inner = (heads[0], heads[1]) if side < 0 else (heads[1], heads[0])
        pins_of = dict(zip(("a", "b"), sorted(heads, key=lambda s: s[0])))
        names = {id(head): pin for pin, head in pins_of.items()}
        cx, cy = grid((outer[0] + outer[2]) / 2), grid((outer[1] + outer[3]) / 2)
        drawing.cut(1, cx, cy, ("x", "x"))
        out.append((device.nets[names[id(outer)]], cx, cy))
        cx = grid((inner[0] + inner[2]) / 2)
        high = grid(inner[3] + 0.45)
        drawing.metal(1, inner[0], inner[1], inner[2], high + 0.13)
        drawing.cut(1, cx, high, ("x", "x"))
        out.append((device.nets[names[id(inner)]], cx, high))
    elif device.model == "rppd":
        heads = sorted(shapes_at(device, METAL[1]), key=lambda s: s[1])
        for pin, head in zip(("a", "b"), heads):
            cx, cy = grid((head[0] + head[2]) / 2), grid((head[1] + head[3]) / 2)
            drawing.cut(1, cx, cy, ("x", "x"))
            out.append((device.nets[pin], cx, cy))
    elif device.model in ("sg13_hv_nmos", "sg13_hv_pmos"):
        # The outer strip takes its via at mid height. The inner one runs down past the
        # active, so that its jog passes under the outer strip.
        strips = sorted(shapes_at(device, METAL[1]), key=lambda s: s[0])
        outer, inner = (strips[0], strips[1]) if side < 0 else (strips[1], strips[0])
        mid = grid((outer[1] + outer[3]) / 2)
        cx = grid((outer[0] + outer[2]) / 2)
        drawing.metal(1, cx - h - 0.05, mid - 0.13, cx + h + 0.05, mid + 0.13)
        drawing.cut(1, cx, mid, ("x", "x"))
        out.append((device.nets["s"], cx, mid))
        cx = grid((inner[0] + inner[2]) / 2)
        low = grid(inner[1] - 0.75)
        drawing.metal(1, inner[0], low, inner[2], inner[1] + 0.1)
        drawing.metal(1, cx - h - 0.05, low - 0.13, cx + h + 0.05, low + 0.13)
        drawing.cut(1, cx, low, ("x", "x"))
        out.append((device.nets["d"], cx, low))
        poly = shapes_at(device, GATPOLY)[0]
        px = grid((poly[0] + poly[2]) / 2)
        top = poly[3]
        drawing.rect(GATPOLY, box(poly[0], top - 0.1, poly[2], top + 0.45))
        cy = top + 0.2
        drawing.rect(CONT, box(px - 0.08, cy - 0.08, px + 0.08, cy + 0.08))
        drawing.metal(1, px - 0.15, cy - 0.16, px + 0.15, cy + 0.16)
        drawing.cut(1, px, cy, ("x", "x"))
        out.append((device.nets["g"], px, cy))
    elif device.model in ("ptap1", "ntap1"):
        pad = shapes_at(device, METAL[1])[0]
        cx, cy = grid((pad[0] + pad[2]) / 2), grid((pad[1] + pad[3]) / 2)
        drawing.cut(1, cx, cy, ("x", "x"))
        out.append((device.nets["tap"], cx, cy))
    return [(net, x, y, side) for net, x, y in out]


def cap_pins(drawing, device, side, lane_x):
    """The MIM's plates come down to Metal3 at their lanes: bottom on Metal5, top on TopMetal1."""
    mim = shapes_at(device, (36, 0))[0]
    plate = shapes_at(device, METAL[5])[0]
    edge = plate[0] if side < 0 else plate[2]
    bottom_y = grid(plate[1] + 1.0)
    top_y = grid(mim[3] - 1.6)
    out = []

    # bottom plate
    x = lane_x[device.nets["bot"]]
    drawing.hwire(5, edge - side * 0.3, x, bottom_y, 0.4)
    drawing.cut(4, x, bottom_y, ("x", "x"))
    drawing.metal(4, x - 0.2, bottom_y - 0.2, x + 0.2, bottom_y + 0.2)
    drawing.cut(3, x, bottom_y, ("x", "y"))
    out.append((device.nets["bot"], x, bottom_y))

    # top plate, out past the bottom plate's edge, down through TopVia1
    x = lane_x[device.nets["top"]]
    inner = mim[0] + 0.5 if side < 0 else mim[2] - 0.5
    via_x = grid(edge + side * 1.9)
    drawing.metal(6, inner, top_y - TM_WIDTH / 2, via_x + side * 1.1, top_y + TM_WIDTH / 2)
    for dx in (-0.42, 0.42):
        drawing.rect(VIA[5], box(via_x + dx - 0.21, top_y - 0.21, via_x + dx + 0.21, top_y + 0.21))
    drawing.metal(5, via_x - 0.75, top_y - 0.31, via_x + 0.75, top_y + 0.31)
    drawing.hwire(5, via_x, x, top_y, 0.4)
    drawing.cut(4, x, top_y, ("x", "x"))
    drawing.metal(4, x - 0.2, top_y - 0.2, x + 0.2, top_y + 0.2)
    drawing.cut(3, x, top_y, ("x", "y"))
    out.append((device.nets["top"], x, top_y))
    return out


# floorplan: a column a gate, each row one device or a mirrored pair


def gate_rows(devices, gate):
    """Rows of a CML gate from its tail up: tail, pairs, loads, then the shifted copies."""
    rows = [["Rt" + gate], ["Qt" + gate]]
    for kind in ("c", "y", "d", "x", "h"):
        for prefix in ("Q", "M"):
            left, right = f"{prefix}{gate}{kind}1", f"{prefix}{gate}{kind}2"
            if left in devices:
                rows.append([left, right])
    loads = ["Rl" + gate + "p", "Rl" + gate + "n"]
    rows.append(loads)
    outputs = [devices[name][1][1] for name in loads]
    return rows + shift_rows(outputs)


def shift_rows(nets):
    """The shifted copies of two nets: resistors, speed-up MIMs, sinks and their resistors."""
    return [["Rs" + nets[0], "Rs" + nets[1]], ["Cs" + nets[0], "Cs" + nets[1]],
            ["Qk" + nets[0], "Qk" + nets[1]], ["Rk" + nets[0], "Rk" + nets[1]]]


def pair_rows(*rows):
    return [list(row) for row in rows]


def floorplan(devices):
    """Columns left to right, each one or two gates stacked, so that every shifted copy and
    every follower output reaches its loads in its own or the next column."""
    follower = {
        1: pair_rows(("Rtfa1p", "Rtfa1n"), ("Qtfa1p", "Qtfa1n"), ("Qfa1p", "Qfa1n"), ("Rsf1p", "Rsf1n"), ("Csf1p", "Csf1n")),
        2: pair_rows(("Rtfa2p", "Rtfa2n"), ("Qtfa2p", "Qtfa2n"), ("Qfa2p", "Qfa2n"), ("Rsf2p", "Rsf2n"), ("Csf2p", "Csf2n")),
    }

    def rows_of(part):
        if part.startswith("fa"):
            return follower[int(part[-1])]
        if part == "ne1":
            return gate_rows(devices, part) + shift_rows(["mi1p", "mi1n"])
        return gate_rows(devices, part)

    # The hv inverters sit beside the gates that they steer (p1 and mi at ne2 and s2, p0 at
    # s1), because their 3.3 V edges on a long wire coupled into al1p and made cell 2 count wrong.
    stacks = [("bias",), ("fa2", "ma2"), ("a2", "na2"), ("logic2",), ("ne2", "s2"), ("me2", "e2"),
              ("fa1", "ne1"), ("a1", "me1"), ("clock",), ("ma1", "e1"), ("na1", "s1"), ("logic1",)]
    columns = []
    for stack in stacks:
        name = "_".join(stack)
        if stack == ("clock",):
            rows = pair_rows(("Rtip", "Rtin"), ("Qtip", "Qtin"), ("Qinp", "Qinn"), ("Rshp", "Rshn"), ("Cshp", "Cshn"))
        elif stack == ("bias",):
            rows = pair_rows(("Rref",), ("Qref",), ("Qbeta",), ("Rbeta",), ("Cnb",))
        elif stack == ("logic1",):
            rows = pair_rows(("Mip0an", "Mip0bn"), ("ntap_logic1",), ("Mip0ap", "Mip0bp"))
        elif stack == ("logic2",):
            rows = pair_rows(("Mip1an", "Mip1bn"), ("Mimian", "Mimibn"), ("ntap_logic2",),
                             ("Mip1ap", "Mip1bp"), ("Mimiap", "Mimibp"))
        else:
            rows = [row for part in stack for row in rows_of(part) + [["ptap_" + part]]]
        columns.append((name, [["ptap_" + name]] + rows))
    return columns


def build(layout, top, library, devices):
    drawing = Drawing(layout, top)
    placed = {}
    for name, (model, nodes, params) in devices.items():
        placed[name] = Device(layout, library, name, model, nodes, params)

    columns = floorplan(devices)
    used = [name for _, rows in columns for row in rows for name in row if not name.startswith(("ptap", "ntap"))]
    missing = set(placed) - set(used)
    if missing or len(used) != len(set(used)):
        raise SystemExit(f"floorplan: devices not placed {sorted(missing)} or placed twice")
    for _, rows in columns:
        for row in rows:
            for name in row:
                if name.startswith("ptap"):
                    placed[name] = Device(layout, library, name, "ptap1", ["vss"], {})
                elif name.startswith("ntap"):
                    placed[name] = Device(layout, library, name, "ntap1", ["vdd"], {})

    lanes = {}
    x = 0.0
    for column, rows in columns:
        # nets at each side, in order of first use
        sides = {-1: [], 1: []}
        for row in rows:
            for index, name in enumerate(row):
                side = -1 if index == 0 else 1
                if name is None:
                    continue
                for net in placed[name].nets.values():
                    if net not in sides[side]:
                        sides[side].append(net)
        body = grid(max(sum(placed[n].width for n in row) + (len(row) - 1) * 1.0 for row in rows
                        if not placed[row[0]].turn))
        split = []
        for row in rows:
            if sum(placed[n].width for n in row) + (len(row) - 1) * 1.0 > body:
                split += [[row[0]], [None, row[1]]]
            else:
                split.append(row)
        rows = split
        if column.startswith("logic"):
            x += 2.0   # PWell between the npn's buried layer and the NWell
        left = grid(x + LANE_GAP + len(sides[-1]) * PITCH)
        lane_x = {-1: {net: left - LANE_GAP - i * PITCH for i, net in enumerate(sides[-1])},
                  1: {net: left + body + LANE_GAP + i * PITCH for i, net in enumerate(sides[1])}}

        y = 0.0
        points = {-1: {}, 1: {}}
        wells = {"mos": [], "pwell": []}
        for row in rows:
            height = grid(max(placed[n].height for n in row if n))
            merge_wells(drawing, wells, [placed[n] for n in row if n], left, body, y, height)
            for index, name in enumerate(row):
                if name is None:
                    continue
                device = placed[name]
                side = -1 if index == 0 else 1
                dx = left if side < 0 else left + body - device.width
                place(drawing, device, dx, y + (height - device.height) / 2, side > 0)
                if device.model == "cap_cmim":
                    found = cap_pins(drawing, device, side, lane_x[side])
                else:
                    found = []
                    for net, px, py, s in pins(drawing, device, side):
                        lx = lane_x[side][net]
                        drawing.hwire(2, px, lx, py)
                        drawing.cut(2, lx, py, ("x", "y"))
                        found.append((net, lx, py))
                for net, lx, py in found:
                    points[side].setdefault(net, []).append(py)
            y = grid(y + height + ROW_GAP)
        for side in (-1, 1):
            for net, ys in points[side].items():
                lanes.setdefault(net, []).append([lane_x[side][net], min(ys), max(ys)])
        x = left + body + LANE_GAP + len(sides[1]) * PITCH + COLUMN_GAP + (2.0 if column.startswith("logic") else 0.0)
        print(f"{column}: {left:.1f} body {body:.1f} lanes {len(sides[-1])}+{len(sides[1])} height {y:.1f}")

    width, height = x, max_height(columns, placed)
    tracks(drawing, lanes, width, height)
    return width, height


def merge_wells(drawing, wells, row, left, body, y, height):
    """One ThickGateOx over consecutive rows of hv MOS, and one NWell over the PMOS and their tap."""
    models = {device.model for device in row}
    for key, layer, members in (("mos", (44, 0), {"sg13_hv_nmos", "sg13_hv_pmos"}),
                                ("pwell", NWELL, {"sg13_hv_pmos", "ntap1"})):
        if models & members:
            start = wells[key][0] if wells[key] else y
            wells[key] = [start]
            drawing.rect(layer, box(left, start, left + body, y + height))
        else:
            wells[key] = []
    if "sg13_hv_pmos" in models and not wells["pwell"]:
        raise ValueError("PMOS row without its well")


def max_height(columns, placed):
    return max(sum(max(placed[n].height for n in row if n) + ROW_GAP for row in rows) for _, rows in columns) + 20


def tracks(drawing, lanes, width, height):
    """A Metal4 track for every net with more than one lane, and for every port."""
    needs = [net for net in lanes if len(lanes[net]) > 1 or net in PORTS]
    order = sorted(needs, key=lambda net: (net not in ("vdd", "vss", "nb"), -(max(l[0] for l in lanes[net]) - min(l[0] for l in lanes[net]))))
    for net in order:
        x1 = min(l[0] for l in lanes[net]) - 0.3
        x2 = max(max(l[0] for l in lanes[net]) + 0.3, x1 + 1.0)
        wide = 1.0 if net in ("vdd", "vss") else WIRE
        # the free place nearest the middle of the net's pins keeps its lanes short
        ys = sorted(y for lane in lanes[net] for y in lane[1:])
        target = ys[len(ys) // 2]
        candidates = sorted((grid(0.5 + k * PITCH / 2) for k in range(int(height / (PITCH / 2)))),
                            key=lambda y: abs(y - target))
        for y in candidates:
            trial = box(x1, y - wide / 2 - TRACK_SPACE, x2, y + wide / 2 + TRACK_SPACE)
            if not any(trial.overlaps(b) or trial.touches(b) for b in drawing.m4):
                break
        else:
            raise SystemExit(f"tracks: no room for {net}")
        drawing.hwire(4, x1, x2, y, wide)
        for lane in lanes[net]:
            lane[1], lane[2] = min(lane[1], y), max(lane[2], y)
            drawing.cut(3, lane[0], y, ("y", "x"))
        if net in PORTS:
            drawing.label(4, net, x1 + 0.15, y)
    for net, items in lanes.items():
        for lx, y1, y2 in items:
            if y2 - y1 < 0.8:
                y1, y2 = grid((y1 + y2) / 2 - 0.4), grid((y1 + y2) / 2 + 0.4)
            drawing.vwire(3, lx, y1, y2)


def main():
    out = globals().get("out") or "build/layout/prescaler.gds"
    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise SystemExit("SG13_dev PCells not found: set KLAYOUT_PATH to the kit's klayout folder")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    devices = read_schematic(SCHEMATIC)
    build(layout, top, library, devices)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    layout.write(out)
    size = top.bbox()
    print(f"{out}: {size.width() / 1000:.1f} x {size.height() / 1000:.1f} um")


main()
