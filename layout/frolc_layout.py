#!/usr/bin/env python3
from pathlib import Path

import klayout.db as db

OUT = Path("build/layout")

# LAYERS (sky130A.map)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
    "lvtn": (125, 44), "hvtp": (78, 44),
}
LABEL = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# cut, size, spacing, enclosure by the metal below and above
CUTS = {
    ("m1", "m2"): ("via", 0.15, 0.17, 0.085, 0.085),
    ("m2", "m3"): ("via2", 0.20, 0.20, 0.085, 0.065),
    ("m3", "m4"): ("via3", 0.20, 0.20, 0.09, 0.065),
}
METALS = ["m1", "m2", "m3", "m4"]
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Pen:
    """Draws boxes in a cell through a transformation, so a half can be drawn mirrored."""

    def __init__(self, cell, trans=db.DTrans()):
        self.cell, self.trans, self.layout = cell, trans, cell.layout()

    def moved(self, dx=0.0, dy=0.0, mirror=False, turn=False):
        code = db.DTrans.M90 if mirror else db.DTrans.R270 if turn else db.DTrans.R0
        return Pen(self.cell, self.trans * db.DTrans(code, db.DVector(dx, dy)))

    def box(self, layer, x0, y0, x1, y1):
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box.transformed(self.trans))
        return (box.left, box.bottom, box.right, box.top)

    def label(self, layer, x, y, text):
        point = self.trans * db.DPoint(x, y)
        self.cell.shapes(self.layout.layer(*LABEL[layer])).insert(db.DText(text, point.x, point.y))


def cuts(pen, layer, x0, y0, x1, y1, size, space):
    """An array of square cuts centred in the box."""
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    cx = (x0 + x1 - (nx - 1) * pitch) / 2
    cy = (y0 + y1 - (ny - 1) * pitch) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = snap(cx + i * pitch - size / 2), snap(cy + j * pitch - size / 2)
            pen.box(layer, x, y, x + size, y + size)


def stack(pen, bottom, top, x0, y0, x1, y1):
    """Vias from metal bottom to metal top over the box, with a pad of the box on each metal."""
    first, last = METALS.index(bottom), METALS.index(top)
    for index in range(first, last + 1):
        pen.box(METALS[index], x0, y0, x1, y1)
    for index in range(first, last):
        cut, size, space, below, above = CUTS[(METALS[index], METALS[index + 1])]
        margin = max(below, above)
        cuts(pen, cut, x0 + margin, y0 + margin, x1 - margin, y1 - margin, size, space)


# DEVICES

def mos(pen, model, w, l, nf, dummies=1):
    """Interdigitated fingers between strips; sources on even strips, drains on odd ones.

    Local frame: diffusion from y 0 to w, first strip at x 0. The source bus (met1) and the
    body tap (met1) lie below, the gate bus (met1) and the drain bus (met2) above. Dummies at
    each row end have gate and both strips on the source bus. Returns the buses as boxes.
    """
    assert nf % 2 == 0 or dummies == 0, "dummies need an even finger count, so both row ends are sources"
    pitch = snap(l + 0.33)
    count = nf + 2 * dummies
    strip = [index * pitch for index in range(count + 1)]
    gate = [(index + 0.5) * pitch for index in range(count)]
    real = range(dummies, dummies + nf)
    n_type = model.startswith("sky130_fd_pr__nfet")
    left, right = -0.165, strip[-1] + 0.165

    # diffusion, implants, wells
    pen.box("diff", left, 0, right, w)
    tap = (left, -2.11, right, -1.70)
    pen.box("tap", *tap)
    pen.box("nsdm" if n_type else "psdm", left - 0.125, -0.125, right + 0.125, w + 0.125)
    pen.box("psdm" if n_type else "nsdm", tap[0] - 0.125, tap[1] - 0.125, tap[2] + 0.125, tap[3] + 0.125)
    if not n_type:
        pen.box("nwell", left - 0.3, tap[1] - 0.3, right + 0.3, w + 0.3)
    if model.endswith("_lvt"):
        pen.box("lvtn", left - 0.18, -0.18, right + 0.18, w + 0.18)
    if model.endswith("_hvt"):
        pen.box("hvtp", left - 0.18, -0.18, right + 0.18, w + 0.18)

    # gates
    for index, x in enumerate(gate):
        if index in real:
            pen.box("poly", x - l / 2, -0.13, x + l / 2, w + 0.68)
        else:
            pen.box("poly", x - l / 2, -0.615, x + l / 2, w + 0.13)
    first, last = gate[real[0]], gate[real[-1]]
    pen.box("poly", first - 0.135, w + 0.35, last + 0.135, w + 0.68)
    pen.box("npc", first - 0.185, w + 0.33, last + 0.185, w + 0.70)
    pen.box("li", first - 0.1, w + 0.35, last + 0.1, w + 0.68)
    gate_bus = pen.box("m1", first - 0.145, w + 0.35, last + 0.145, w + 0.68)
    for x in (gate[index] for index in real):
        pen.box("licon", x - 0.085, w + 0.43, x + 0.085, w + 0.60)
        pen.box("mcon", x - 0.085, w + 0.43, x + 0.085, w + 0.60)

    # dummy gates tied to the neighbouring strips
    for group in (range(0, dummies), range(dummies + nf, count)):
        if not group:
            continue
        pen.box("poly", gate[group[0]] - 0.165, -0.615, gate[group[-1]] + 0.165, -0.285)
        pen.box("npc", gate[group[0]] - 0.185, -0.635, gate[group[-1]] + 0.185, -0.265)
        for index in group:
            x = gate[index]
            pen.box("licon", x - 0.085, -0.535, x + 0.085, -0.365)
            pen.box("li", x - 0.085, -0.615, x + 0.085, -0.285)
            pen.box("mcon", x - 0.085, -0.535, x + 0.085, -0.365)
        pen.box("m1", strip[group[0]] - 0.13, -0.8, strip[group[-1] + 1] + 0.13, -0.255)

    # strips
    source_bus = pen.box("m1", left, -1.25, right, -0.75)
    drains = []
    for index, x in enumerate(strip):
        cuts(pen, "licon", x - 0.085, 0.1, x + 0.085, w - 0.1, 0.17, 0.17)
        pen.box("li", x - 0.085, 0, x + 0.085, w)
        cuts(pen, "mcon", x - 0.085, 0.1, x + 0.085, w - 0.1, 0.17, 0.19)
        is_drain = dummies <= index <= dummies + nf and (index - dummies) % 2 == 1
        if is_drain:
            pen.box("m1", x - 0.13, 0, x + 0.13, w)
            cuts(pen, "via", x - 0.075, 0.1, x + 0.075, w - 0.1, 0.15, 0.17)
            pen.box("m2", x - 0.13, 0, x + 0.13, w + 1.45)
            drains.append(x)
        else:
            pen.box("m1", x - 0.13, -1.25, x + 0.13, w)
    drain_bus = pen.box("m2", drains[0] - 0.13, w + 0.95, drains[-1] + 0.13, w + 1.45)

    # body tap
    pen.box("li", tap[0] + 0.05, tap[1], tap[2] - 0.05, tap[3])
    cuts(pen, "licon", tap[0] + 0.12, tap[1] + 0.12, tap[2] - 0.12, tap[3] - 0.12, 0.17, 0.17)
    cuts(pen, "mcon", tap[0] + 0.12, tap[1] + 0.12, tap[2] - 0.12, tap[3] - 0.12, 0.17, 0.19)
    body = pen.box("m1", *tap)
    return {"gate": gate_bus, "source": source_bus, "drain": drain_bus, "body": body,
            "left": left, "right": right, "top": w + 1.45, "drain_x": (drains[0] + drains[-1]) / 2}


def res_high_po(pen, w, l):
    """Vertical res_high_po, body (66/13) from y 0 to l centred on x 0; l is the body between the heads.

    Returns the met1 boxes of the bottom and top heads."""
    half, head = w / 2, 2.08
    pen.box("poly", -half, -head, half, l + head)
    pen.box("polyres", -half, 0, half, l)
    pen.box("psdm", -half - 0.11, -head - 0.11, half + 0.11, l + head + 0.11)
    pen.box("npc", -half - 0.095, -head - 0.095, half + 0.095, l + head + 0.095)
    outer = max(half + 0.2, 0.635)
    pen.box("rpm", -outer, -head - 0.2, outer, l + head + 0.2)
    count = max(1, int((w - 0.35) / 0.71 + 1e-6) + 1)
    heads = []
    for y0, y1 in ((-2.0, 0.0), (l, l + 2.0)):
        for index in range(count):
            x = (index - (count - 1) / 2) * 0.71
            pen.box("licon", x - 0.095, y0, x + 0.095, y1)
        li = (-half, y0 - 0.08, half, y1 + 0.08)
        pen.box("li", *li)
        cuts(pen, "mcon", li[0] + 0.09, li[1] + 0.1, li[2] - 0.09, li[3] - 0.1, 0.17, 0.19)
        heads.append(pen.box("m1", -max(half, 0.145), li[1] + 0.03, max(half, 0.145), li[3] - 0.03))
    return heads


def cap_mim_m3_1(pen, w, l, x0=0.0, y0=0.0):
    """MIM of w by l from (x0, y0): capm over a met3 bottom plate, met4 top plate through via3."""
    pen.box("capm", x0, y0, x0 + w, y0 + l)
    pen.box("m3", x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + l + 0.2)
    cuts(pen, "via3", x0 + 0.3, y0 + 0.3, x0 + w - 0.3, y0 + l - 0.3, 0.2, 0.2)
    return pen.box("m4", x0 + 0.195, y0 + 0.195, x0 + w - 0.195, y0 + l - 0.195)


def mim_array(pen, w, l, columns, rows, x0, y0, gap=1.0):
    """Copies of one MIM on a shared bottom plate, joined by a met4 sheet."""
    for column in range(columns):
        for row in range(rows):
            cap_mim_m3_1(pen, w, l, x0 + column * (w + gap), y0 + row * (l + gap))
    x1, y1 = x0 + columns * w + (columns - 1) * gap, y0 + rows * l + (rows - 1) * gap
    pen.box("m3", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    return pen.box("m4", x0 + 0.195, y0 + 0.195, x1 - 0.195, y1 - 0.195)


def res_string(pen, w, l, count, pitch=1.0):
    """count horizontal res_high_po of body l in series at pitch; both ends on the left at x 0.

    Returns the met1 boxes of the bottom and top ends."""
    assert count % 2 == 0
    half = max(w / 2, 0.145)
    for index in range(count):
        res_high_po(pen.moved(0, index * pitch, turn=True), w, l)
    for index in range(count - 1):
        x0, x1 = (l - 0.05, l + 2.05) if index % 2 == 0 else (-2.05, 0.05)
        pen.box("m1", x0, index * pitch - half, x1, (index + 1) * pitch + half)
    top = (count - 1) * pitch
    return (-2.05, -half, 0.05, half), (-2.05, top - half, 0.05, top + half)


def pin(pen, layer, box, name):
    pen.label(layer, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2, name)


def write(layout, cell):
    OUT.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    layout.write(str(OUT / f"{cell.name}.gds"), options)


# FROLC_CORE

def core_half(pen, model, nf, rs, cc, rg, gate_metal, source_on_top, names):
    """One device with its source network, gate resistor and the coupling MIM fed from its drain.

    The coupling MIM's bottom plate belongs to the other half's gate, whose line arrives at x 7."""
    # source MIM, 6 x 30 um
    sheet = mim_array(pen, 30, 30, 3, 2, 4.0, 0.0)
    plate_top = 61.2

    # device
    device = mos(pen.moved(6.165, 70.0), model, 5, 0.15, nf)
    shift = lambda box: (box[0] + 6.165, box[1] + 70.0, box[2] + 6.165, box[3] + 70.0)
    gate, source, drain, body = (shift(device[key]) for key in ("gate", "source", "drain", "body"))
    right = device["right"] + 6.165

    # source resistor, source head at the bottom
    xr = right + 6.5
    low, high = res_high_po(pen.moved(xr, 70.5), rs[0], rs[1])
    low = (low[0] + xr, low[1] + 70.5, low[2] + xr, low[3] + 70.5)
    high = (high[0] + xr, high[1] + 70.5, high[2] + xr, high[3] + 70.5)
    pen.box("m1", source[2] - 0.1, source[1], low[0] + 0.1, source[3])

    # source to its MIM plate
    joint = (right + 0.8, 67.2, right + 2.6, 69.25)
    pen.box("m1", right, source[1], joint[2], source[3])
    if source_on_top:
        stack(pen, "m1", "m4", *joint)
        pen.box("m4", joint[0], sheet[3] - 1.0, joint[2], joint[3])
    else:
        stack(pen, "m1", "m3", *joint)
        pen.box("m3", joint[0], plate_top - 1.0, joint[2], joint[3])

    # rail: body tap and the far head of the source resistor to the other plate
    rail = "m3" if source_on_top else "m4"
    tie = (4.2, 67.2, 5.8, 68.3)
    pen.box("m1", tie[0], body[1], body[0] + 0.1, body[3])
    stack(pen, "m1", rail, *tie)
    far = (xr - 0.8, high[1] + 0.2, xr + 0.8, high[3] - 0.2)
    stack(pen, "m1", rail, *far)
    bottom = (plate_top if rail == "m3" else sheet[3]) - 1.0
    pen.box(rail, tie[0], bottom, tie[2], tie[3])
    pen.box(rail, far[0], bottom, far[2], far[3])

    # drain up to the coupling MIM's top plate
    xd = device["drain_x"] + 6.165
    lift = (xd - 0.6, drain[1], xd + 0.6, drain[3] + 0.8)
    stack(pen, "m2", "m4", *lift)
    top_plate = cap_mim_m3_1(pen, cc, cc, 5.5, 81.5)
    pen.box("m4", lift[0], lift[1], lift[2], top_plate[1] + 1.0)

    # coupling MIM's bottom plate down to the crossing line of the other gate
    other = "m2" if gate_metal == "m1" else "m1"
    pen.box("m3", 6.4, 78.8, 7.6, 81.4)
    stack(pen, other, "m3", 6.4, 78.8, 7.6, 79.7)

    # gate line across the axis to the other half's coupling MIM
    pen.box("m1", 4.4, gate[1], gate[0] + 0.1, gate[3])
    pen.box("m1", 4.4, 75.15, 5.0, 75.85)
    if gate_metal == "m2":
        stack(pen, "m1", "m2", 4.4, 75.15, 5.0, 75.85)
    pen.box(gate_metal, 4.4, 75.15, 5.0, 79.5)
    pen.box(gate_metal, -7.6, 79.0, 5.0, 79.5)

    # gate resistor, gate head at the bottom on the gate bus
    xg = max(xr + rs[0] / 2, 5.5 + cc) + 3.0
    head_low, head_high = res_high_po(pen.moved(xg, 77.6), rg[0], rg[1])
    pen.box("m1", gate[2] - 0.1, gate[1], xg, gate[3])
    pen.box("m1", xg - 0.145, gate[1], xg + 0.145, head_low[1] + 77.6 + 0.2)

    pin(pen, "m4", (lift[0], lift[3], lift[2], lift[3] + 1.0), names["drain"])
    pin(pen, "m1", (xg - 0.1, head_high[1] + 77.6, xg + 0.1, head_high[3] + 77.6), names["bias"])
    pin(pen, "m1", tie, names["rail"])
    if names.get("source"):
        pin(pen, "m1", joint, names["source"])


def frolc_core(layout):
    cell = layout.create_cell("frolc_core")
    pen = Pen(cell)
    core_half(pen, "sky130_fd_pr__nfet_01v8", 8, (5.73, 1.9), 22, (0.35, 19.2), "m2", True,
              {"drain": "tn", "bias": "vbn", "rail": "vss", "source": "sn"})
    core_half(pen.moved(mirror=True), "sky130_fd_pr__pfet_01v8", 32, (5.73, 1.9), 14, (1.41, 19.5), "m1", False,
              {"drain": "tp", "bias": "vbp", "rail": "vdd"})
    return cell


# FROLC_BANK

BUSES = {"vss": 3.5, "vdd": 4.3, "vmid": 5.1, "band0": 5.9, "band1": 6.7, "band2": 7.5}
TRACKS = {"vss": 4.8, "vdd": 5.6, "on": 6.4, "onb": 7.2, "vmid": 8.0, "s": 8.8}
SLICE = 19.0
CAP_X = 37.8


def via1(pen, x, y):
    pen.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def bank_unit(pen, band):
    """One switched unit as a horizontal slice: ca and its pull on the TP side, cb and its pull
    on the TN side, the switch on the axis and its control devices below it."""
    spans = {}

    def stub(x, y0, net):
        y = TRACKS[net]
        pen.box("m2", x - 0.13, y0, x + 0.13, y + 0.2)
        stack(pen, "m2", "m3", x - 0.185, y - 0.2, x + 0.185, y + 0.2)
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))

    # control devices: (model, w, x, gate, drain, source, body)
    devices = [
        ("sky130_fd_pr__nfet_01v8", 0.42, -9.6, "onb", "vmid", "s", "vss"),
        ("sky130_fd_pr__pfet_01v8", 0.42, -7.2, "on", "vmid", "s", "vdd"),
        ("sky130_fd_pr__pfet_01v8", 0.84, -4.8, "on", "onb", "vdd", "vdd"),
        ("sky130_fd_pr__nfet_01v8", 0.42, -2.4, "on", "onb", "vss", "vss"),
        ("sky130_fd_pr__nfet_01v8", 0.42, 0.0, "on", "s", "vss", "vss"),
    ]
    for model, w, x, gate, drain, source, body in devices:
        y = 2.3
        mos(pen.moved(x, y), model, w, 0.15, 1, dummies=0)
        pen.box("m1", x - 0.9, y + w + 0.35, x + 0.385, y + w + 0.68)
        pen.box("m1", x - 0.9, y + w + 0.27, x - 0.64, y + w + 0.76)
        via1(pen, x - 0.77, y + w + 0.515)
        stub(x - 0.77, y + w + 0.27, gate)
        via1(pen, x - 0.035, y - 1.0)
        stub(x - 0.035, y - 1.25, source)
        stub(x + 0.48, y, drain)
        if body == source:
            pen.box("m1", x - 0.165, y - 1.70, x + 0.645, y - 1.25)
        else:
            pen.box("m1", x + 0.645, y - 2.11, x + 1.25, y - 1.70)
            via1(pen, x + 1.0, y - 1.905)
            stub(x + 1.0, y - 2.11, body)
    pen.box("nwell", -7.665, -0.11, -3.855, 2.3 + 0.72)

    # pulls, both ends on the inner side
    s_ends = []
    for side in (-1, 1):
        far = pen.moved(side * 13.5, 3.5, mirror=side < 0)
        res_string(far, 0.35, 20.0, 8)
        x0, x1 = sorted((side * 11.6, side * 13.4))
        stack(pen, "m1", "m3", x0, 3.15, x1, 3.85)
        pen.box("m3", x0, 3.15, x1, TRACKS["s"] + 0.2)
        stack(pen, "m1", "m3", x0, 10.15, x1, 10.85)
        s_ends.append((x0, x1))
    spans["s"] = (s_ends[0][0], s_ends[1][1])

    # tracks
    for net, (low, high) in spans.items():
        y = TRACKS[net]
        if net in BUSES:
            high = BUSES[net]
        elif net == "on":
            high = BUSES[band]
        pen.box("m3", low - 0.185, y - 0.2, high + 0.185, y + 0.2)
        if net in BUSES or net == "on":
            stack(pen, "m2", "m3", high - 0.2, y - 0.2, high + 0.2, y + 0.2)

    # switch
    xs, ys = -1.44, 11.5
    switch = mos(pen.moved(xs, ys), "sky130_fd_pr__nfet_01v8", 5, 0.15, 4)
    gate, source, drain, body = ((box[0] + xs, box[1] + ys, box[2] + xs, box[3] + ys)
                                 for box in (switch["gate"], switch["source"], switch["drain"], switch["body"]))
    bus = BUSES[band]
    pen.box("m1", gate[2] - 0.1, gate[1], bus + 0.2, gate[3])
    pen.box("m1", bus - 0.2, gate[1] - 0.15, bus + 0.2, gate[3] + 0.15)
    via1(pen, bus, (gate[1] + gate[3]) / 2)
    pen.box("m1", body[2] - 0.1, body[1], BUSES["vss"] + 0.2, body[3])
    pen.box("m1", BUSES["vss"] - 0.2, body[1] - 0.1, BUSES["vss"] + 0.2, body[3] + 0.1)
    via1(pen, BUSES["vss"], (body[1] + body[3]) / 2)

    # b: switch source to the TN pull and cb
    pen.box("m1", source[2] - 0.1, source[1], 2.6, source[3])
    stack(pen, "m1", "m3", 1.9, 10.15, 2.6, 10.85)
    pen.box("m3", 1.9, 10.15, CAP_X + 0.2, 10.85)

    # a: switch drain to the TP pull and ca
    pen.box("m2", -3.2, drain[1], drain[2], drain[3])
    stack(pen, "m2", "m3", -3.2, 17.3, -2.2, 18.1)
    pen.box("m3", -CAP_X - 1.4, 17.3, -2.2, 18.1)
    pen.box("m3", -CAP_X - 1.4, 13.5, -CAP_X - 0.4, 18.1)
    pen.box("m3", -13.4, 10.15, -11.6, 18.1)

    # unit MIMs, top plates out to the tank lines
    for side in (-1, 1):
        x0 = CAP_X if side > 0 else -CAP_X - 5.7
        plate = cap_mim_m3_1(pen, 5.7, 5.7, x0, 8.0)
        if side > 0:
            pen.box("m4", plate[2] - 1.0, 9.0, 46.5, 12.7)
        else:
            pen.box("m4", -46.5, 9.0, plate[0] + 1.0, 12.7)


def dummy_mim(pen, y):
    """Row-end MIMs with both plates on the tank line beside them, which the comparison drops."""
    for side in (-1, 1):
        x0 = CAP_X if side > 0 else -CAP_X - 5.7
        cap_mim_m3_1(pen, 5.7, 5.7, x0, y)
        inner = (x0 - 1.6, x0 - 0.2) if side > 0 else (x0 + 5.9, x0 + 7.3)
        pen.box("m3", inner[0], y - 0.2, inner[1], y + 5.9)
        cuts(pen, "via3", inner[0] + 0.09, y + 0.5, inner[1] - 0.09, y + 5.2, 0.2, 0.2)
        pen.box("m4", min(inner[0], side * 46.5), y + 0.3, max(inner[1], side * 46.5), y + 5.4)


def fixed_mim(pen, y):
    """A fixed MIM beside the tank line of its bottom plate, its top plate run across to the other."""
    size = 10.9
    x0 = CAP_X + 5.7 - size
    cap_mim_m3_1(pen, size, size, x0, y)
    pen.box("m3", x0 + size, y - 0.2, 46.5, y + size + 0.2)
    cuts(pen, "via3", 45.1, y + 0.3, 46.4, y + size - 0.3, 0.2, 0.2)
    pen.box("m4", -46.5, y + 2.0, x0 + 1.0, y + size - 2.0)


def frolc_bank(layout):
    cell = layout.create_cell("frolc_bank")
    pen = Pen(cell)
    order = ["band2", "band1", "band2", "band0", "band2", "band1", "band2"]
    for index, band in enumerate(order):
        bank_unit(pen.moved(0, index * SLICE), band)
    dummy_mim(pen, -SLICE + 8.0)
    dummy_mim(pen, len(order) * SLICE + 8.0)
    top, bottom = (len(order) + 1) * SLICE + 2.0, -SLICE - 13.0
    fixed_mim(pen, top)
    fixed_mim(pen.moved(mirror=True), bottom)

    # tank lines and vertical buses
    for side, name in ((-1, "tp"), (1, "tn")):
        line = pen.box("m4", side * 45.0, bottom - 0.2, side * 46.5, top + 11.1)
        pin(pen, "m4", line, name)
    for name, x in BUSES.items():
        line = pen.box("m2", x - 0.2, -0.5, x + 0.2, len(order) * SLICE - 0.5)
        pin(pen, "m2", line, name)
    return cell


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    for leaf in (frolc_core, frolc_bank):
        write(layout, leaf(layout))


if __name__ == "__main__":
    main()
