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


def implants(pen, model, left, right, w, tap):
    """Source and drain implant over the diffusion, the opposite one over its tap, the well and the threshold layer."""
    n_type = model.startswith("sky130_fd_pr__nfet")
    pen.box("nsdm" if n_type else "psdm", left - 0.125, -0.125, right + 0.125, w + 0.125)
    pen.box("psdm" if n_type else "nsdm", tap[0] - 0.125, tap[1] - 0.125, tap[2] + 0.125, tap[3] + 0.125)
    if not n_type:
        pen.box("nwell", left - 0.3, tap[1] - 0.3, right + 0.3, w + 0.3)
    if model.endswith("_lvt"):
        pen.box("lvtn", left - 0.18, -0.18, right + 0.18, w + 0.18)
    if model.endswith("_hvt"):
        pen.box("hvtp", left - 0.18, -0.18, right + 0.18, w + 0.18)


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
    left, right = -0.165, strip[-1] + 0.165

    # diffusion, implants, wells
    pen.box("diff", left, 0, right, w)
    tap = (left, -2.11, right, -1.70)
    pen.box("tap", *tap)
    implants(pen, model, left, right, w, tap)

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
    core_half(pen, "sky130_fd_pr__nfet_01v8", 8, (5.73, 1.9), 22, (0.35, 9.6), "m2", True,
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
    size = 9.6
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


# BIAS BLOCKS

TRACK = 0.8
SPINE = 1.2


def row(pen, model, w, l, islands, body):
    """Matched fingers on one or more diffusions in a row.

    Each island is (strips, gates): the net of every strip and of every gate between two strips.
    A gate on the net of both its strips is a dummy, tied below the row. Strip nets get met2
    tracks below the row, gate nets met2 tracks above it, and the body tap lies at the bottom.
    Returns the tracks as (net, y0, y1, x1)."""
    pitch = snap(l + 0.33)
    strips, gates, x = [], [], 0.0
    for nets, gate_nets in islands:
        assert len(gate_nets) == len(nets) - 1
        first = len(strips)
        strips += [(x + index * pitch, net) for index, net in enumerate(nets)]
        for index, net in enumerate(gate_nets):
            dummy = net == nets[index] == nets[index + 1]
            gates.append((x + (index + 0.5) * pitch, net, dummy, first + index))
        pen.box("diff", x - 0.165, 0, strips[-1][0] + 0.165, w)
        x = strips[-1][0] + 0.8
    left, right = -0.165, strips[-1][0] + 0.165

    def unique(nets):
        return list(dict.fromkeys(nets))

    below = unique(net for _, net in strips if net != body)
    above = unique(net for _, net, dummy, _ in gates if not dummy)
    low = {net: -0.7 - index * TRACK for index, net in enumerate(below)}
    high = {net: w + 0.75 + index * TRACK for index, net in enumerate(above)}
    bottom = (min(low.values()) - 0.2 if low else -0.5) - 0.5
    tap = (left, bottom - 0.41, right, bottom)
    tracks = []

    # implants and wells
    implants(pen, model, left, right, w, tap)

    # gates, each contacted on its own track
    for x, net, dummy, index in gates:
        if dummy:
            pen.box("poly", x - l / 2, -0.615, x + l / 2, w + 0.13)
            pen.box("poly", x - 0.165, -0.615, x + 0.165, -0.285)
            pen.box("npc", x - 0.185, -0.635, x + 0.185, -0.265)
            pen.box("licon", x - 0.085, -0.535, x + 0.085, -0.365)
            pen.box("li", x - 0.085, -0.615, x + 0.085, -0.285)
            pen.box("mcon", x - 0.085, -0.535, x + 0.085, -0.365)
            pen.box("m1", strips[index][0] - 0.13, -0.8, strips[index + 1][0] + 0.13, -0.255)
            continue
        y = high[net]
        pen.box("poly", x - l / 2, -0.13, x + l / 2, y + 0.165)
        pen.box("poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
        pen.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        pen.box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        pen.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        pen.box("m1", x - 0.145, y - 0.165, x + 0.145, y + 0.165)
        pen.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    real = [x for x, _, dummy, _ in gates if not dummy]
    pen.box("npc", real[0] - 0.235, w + 0.485, real[-1] + 0.235, max(high.values()) + 0.265)
    for net, y in high.items():
        end = max(x for x, name, dummy, _ in gates if name == net and not dummy)
        tracks.append((net, y - 0.2, y + 0.2, end + 0.2))

    # strips down to their tracks, the body's to the tap
    outer = {gates[0][3] if gates[0][2] else None, gates[-1][3] + 1 if gates[-1][2] else None}
    for index, (x, net) in enumerate(strips):
        cuts(pen, "licon", x - 0.085, 0.1, x + 0.085, w - 0.1, 0.17, 0.17)
        pen.box("li", x - 0.085, 0, x + 0.085, w)
        cuts(pen, "mcon", x - 0.085, 0.1, x + 0.085, w - 0.1, 0.17, 0.19)
        if index in outer:
            pen.box("m1", x - 0.13, -0.8, x + 0.13, w)
        elif net == body:
            pen.box("m1", x - 0.13, tap[1], x + 0.13, w)
        else:
            y = low[net]
            pen.box("m1", x - 0.13, y - 0.2, x + 0.13, w)
            pen.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    for net, y in low.items():
        end = max(x for index, (x, name) in enumerate(strips) if name == net and index not in outer)
        tracks.append((net, y - 0.2, y + 0.2, end + 0.2))

    # body tap
    pen.box("tap", *tap)
    pen.box("li", tap[0] + 0.05, tap[1], tap[2] - 0.05, tap[3])
    cuts(pen, "licon", tap[0] + 0.12, tap[1] + 0.12, tap[2] - 0.12, tap[3] - 0.12, 0.17, 0.17)
    cuts(pen, "mcon", tap[0] + 0.12, tap[1] + 0.12, tap[2] - 0.12, tap[3] - 0.12, 0.17, 0.19)
    pen.box("m1", *tap)
    cuts(pen, "via", tap[0] + 0.13, tap[1] + 0.13, tap[2] - 0.13, tap[3] - 0.13, 0.15, 0.17)
    pen.box("m2", *tap)
    tracks.append((body, tap[1], tap[3], tap[2]))
    return tracks


def single(pen, model, w, l, gate, drain, source, body, fingers=1):
    """A device drawn by mos, its buses brought out to met2 tracks on the left."""
    device = mos(pen, model, w, l, fingers, dummies=0)
    tracks = [(drain, device["drain"][1], device["drain"][3], device["drain"][2])]
    for net, key in ((gate, "gate"), (source, "source"), (body, "body")):
        box = device[key]
        y = (box[1] + box[3]) / 2
        pen.box("m1", -0.8, box[1], box[0] + 0.1, box[3])
        pen.box("via", -0.675, y - 0.075, -0.525, y + 0.075)
        tracks.append((net, box[1], box[3], -0.45))
    return tracks


def resistor(pen, w, l, count, ends, pitch=1.0):
    """A res_string whose two ends come out as met2 tracks on the left."""
    tracks = []
    for net, box in zip(ends, res_string(pen.moved(2.3, 0), w, l / count, count, pitch)):
        y = (box[1] + box[3]) / 2
        pen.box("via", 1.225, y - 0.075, 1.375, y + 0.075)
        tracks.append((net, y - 0.2, y + 0.2, 1.6))
    return tracks


def res_pair(pen, w, l, first, second, common, pitch=2.2):
    """Two equal resistors from first and second to common, each in two segments of l / 2 in the
    order A B B A, with a segment at each end whose heads are both on common."""
    length, half = l / 2, w / 2
    for index in range(6):
        res_high_po(pen.moved(2.3, index * pitch, turn=True), w, length)
    far = 2.3 + length + 1.0

    # B segments joined on met1, A segments on met2 across them
    pen.box("m1", far - 1.05, 2 * pitch - half, far + 1.05, 3 * pitch + half)
    for y in (pitch, 4 * pitch):
        pen.box("via", far - 0.075, y - 0.075, far + 0.075, y + 0.075)
    pen.box("m2", far - 0.2, pitch - 0.2, far + 0.2, 4 * pitch + 0.2)

    # end segments shorted
    for y in (0, 5 * pitch):
        pen.box("m1", 0.25, y - half, far + 1.05, y + half)

    tracks = []
    for index, net in enumerate([common, first, second, common, common, common]):
        y = index * pitch
        pen.box("via", 1.225, y - 0.075, 1.375, y + 0.075)
        tracks.append((net, y - 0.2, y + 0.2, 1.6))
    return tracks


class Floor:
    """A column of blocks beside a channel of met3 spines, one a net; every block brings its
    nets to the spines on met2 tracks, and the MIMs on the far side on met3 and met4."""

    def __init__(self, cell, nets):
        self.cell, self.layout, self.pen = cell, cell.layout(), Pen(cell)
        self.spine = {net: -0.8 - SPINE * (len(nets) - index) for index, net in enumerate(nets)}
        self.spans, self.cursor, self.right, self.parts = {}, 0.0, 0.0, 0

    def place(self, draw, *args, space=1.5):
        self.parts += 1
        part = self.layout.create_cell(f"{self.cell.name}_{self.parts}")
        tracks = draw(Pen(part), *args)
        box = part.dbbox()
        dx, dy = -box.left, self.cursor - box.bottom
        self.cell.insert(db.DCellInstArray(part.cell_index(), db.DTrans(db.DVector(dx, dy))))
        self.cursor = dy + box.top + space
        self.right = max(self.right, dx + box.right)
        for net, y0, y1, x1 in tracks:
            self.join(net, y0 + dy, y1 + dy, x1 + dx)

    def join(self, net, y0, y1, x1, layer="m2"):
        x, y = self.spine[net], (y0 + y1) / 2
        self.pen.box(layer, x - 0.3, y0, x1, y1)
        if layer == "m2":
            stack(self.pen, "m2", "m3", x - 0.3, y - 0.2, x + 0.3, y + 0.2)
        elif layer == "m4":
            stack(self.pen, "m3", "m4", x - 0.3, y0, x + 0.3, y1)
        low, high = self.spans.get(net, (y0, y1))
        self.spans[net] = (min(low, y0), max(high, y1))

    def mims(self, caps, bottom):
        """MIMs stacked beside the blocks placed so far: (size, top plate net), all on one bottom
        plate net. Blocks placed later go above the stack. The bottom plate net must be the last
        spine, since its met3 runs straight across to it."""
        x0, y = self.right + 2.0, 0.0
        for size, net in caps:
            cap_mim_m3_1(self.pen, size, size, x0, y)
            self.join(net, y + size - 2.5, y + size - 0.5, x0 + 1.0, "m4")
            self.join(bottom, y + 0.2, y + 2.2, x0 - 0.1, "m3")
            y += size + 2.0
        self.cursor = max(self.cursor, y)

    def finish(self, ports):
        for net, (low, high) in self.spans.items():
            x = self.spine[net]
            line = self.pen.box("m3", x - 0.3, low, x + 0.3, high)
            if net in ports:
                pin(self.pen, "m3", line, net)
        self.cell.flatten(-1, True)
        return self.cell


# FROLC_NBIAS

def frolc_nbias(layout):
    nets = ["en", "enb", "sn", "snf", "vkick", "sk", "sb", "ref", "pd", "tl", "sd", "vtg", "vbn", "vdd", "vss"]
    floor = Floor(layout.create_cell("frolc_nbias"), nets)
    pfet, nfet = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8"

    # enable
    floor.place(single, nfet, 0.42, 0.15, "en", "enb", "vss", "vss")
    floor.place(single, pfet, 0.84, 0.15, "en", "enb", "vdd", "vdd")
    floor.place(single, pfet, 8, 0.15, "enb", "ref", "vdd", "vdd", 2)
    floor.place(single, nfet, 1, 0.15, "enb", "vbn", "vss", "vss")
    floor.place(single, nfet, 0.42, 0.15, "enb", "tl", "vss", "vss")

    # reference mirror, twice over: XPD and the odd XPMAX finger at the ends, XPTL pairs centred
    pairs = ["vbn", "tl", "vbn", "vbn", "vbn", "tl", "vbn"]
    strips = ["pd", "pd"] + [net for drain in pairs for net in ("ref", drain)] + ["ref", "vbn", "vbn"]
    floor.place(row, pfet + "_lvt", 8, 0.5, [(strips, ["pd"] * (len(strips) - 2) + ["vbn"])] * 2, "vdd")

    # sense pair, XSA XSB XSB XSA twice
    floor.place(row, pfet + "_lvt", 8, 0.5,
                [(["vss", "vss", "tl", "sd", "tl", "vss", "vss"], ["vss", "snf", "vtg", "vtg", "snf", "vss"])] * 2, "vdd")

    # sense mirror, XND and three XNS, twice
    floor.place(row, nfet + "_lvt", 8, 1,
                [(["sd", "sd", "vss", "vbn", "vss", "vbn", "vbn"], ["sd", "sd", "sd", "sd", "sd", "vbn"])] * 2, "vss")

    # replica and kick
    floor.place(single, nfet, 5, 0.3, "vbn", "vbn", "sb", "vss", 2)
    floor.place(single, nfet, 10, 3, "vbn", "vkick", "sk", "vss", 2)

    floor.mims([(60, "vbn"), (40, "vtg"), (14, "snf")], "vss")

    # resistors
    floor.place(resistor, 1.41, 132, 6, ("pd", "vss"), 3.0)
    floor.place(resistor, 1.41, 296, 16, ("ref", "vtg"), 3.0)
    floor.place(resistor, 1.41, 36.3, 2, ("vtg", "vss"), 3.0)
    floor.place(resistor, 1.41, 21, 2, ("sn", "snf"), 3.0)
    floor.place(resistor, 2.85, 11.2, 2, ("sb", "vss"), 4.4)
    floor.place(resistor, 5.73, 8, 2, ("sk", "vss"), 7.3)

    return floor.finish(["en", "sn", "vbn", "vkick", "vdd", "vss"])


# FROLC_PBIAS

def frolc_pbias(layout):
    nets = ["en", "enb", "vcm", "vmid", "vpre", "tp", "tn", "tref", "td", "vtail", "d1", "d2", "pm", "sr", "vbp",
            "vss", "vdd"]
    floor = Floor(layout.create_cell("frolc_pbias"), nets)
    pfet, nfet = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8"

    # enable and precharge clamp
    floor.place(single, nfet, 0.42, 0.15, "en", "enb", "vss", "vss")
    floor.place(single, pfet, 0.84, 0.15, "en", "enb", "vdd", "vdd")
    floor.place(single, nfet + "_lvt", 1, 0.15, "enb", "tp", "vpre", "vss")
    floor.place(single, nfet + "_lvt", 1, 0.15, "enb", "tn", "vpre", "vss")

    # start-up kick
    floor.place(single, pfet, 4, 0.15, "en", "vbp", "vdd", "vdd")
    floor.place(single, pfet, 4, 0.15, "vbp", "vbp", "sr", "vdd")

    # tail reference and mirror, XMTD and three XMT
    floor.place(single, pfet, 4, 0.15, "enb", "tref", "vdd", "vdd")
    floor.place(single, nfet, 0.42, 0.15, "enb", "td", "vss", "vss")
    floor.place(row, nfet, 8, 0.5,
                [(["td", "td", "vss", "vtail", "vss", "vtail", "vtail"], ["td", "td", "td", "td", "td", "vtail"])], "vss")

    # PMOS mirror, XPM1 XPM2 XPM2 XPM1
    floor.place(row, pfet, 8, 0.5,
                [(["pm", "pm", "vdd", "vbp", "vdd", "pm", "pm"], ["pm"] * 6)], "vdd")

    floor.mims([(44, "vbp")], "vdd")

    # error pair, XM1 XM2 XM2 XM1 twice, on three diffusions each since their sources differ. It is placed
    # above the MIM, which would otherwise move out beside the row's width.
    floor.place(row, nfet, 6, 0.5,
                [(["d1", "d1", "pm", "d1", "pm", "d1"], ["d1"] + ["vcm"] * 4),
                 (["d2", "vbp"] * 4 + ["d2"], ["vmid"] * 8),
                 (["d1", "pm", "d1", "pm", "d1", "d1"], ["vcm"] * 4 + ["d1"])] * 2, "vss")

    # resistors
    floor.place(res_pair, 2.85, 8.3, "d1", "d2", "vtail", 4.4)
    floor.place(resistor, 1.41, 47, 2, ("tref", "td"), 3.0)
    floor.place(resistor, 2.85, 6.1, 2, ("vdd", "sr"), 4.4)

    return floor.finish(["en", "vcm", "vmid", "vpre", "vbp", "tp", "tn", "vdd", "vss"])


# FROLC_VARACTOR

VAR_PITCH = 0.85
VAR_ROW = 6.4
VAR_ROWS = 3
VAR_GATES = 58
LADDER_Y = 21.2


def varactor_row(pen, pattern, w=5.0, l=0.18):
    """cap_var_lvt gates on one n-tap: tap from y 0 to w, gate i at x i * VAR_PITCH.

    Gates "a" are contacted above the tap and gates "b" below it. The dummy at each row end is
    field poly tied to the tap, because a dummy over the tap would be a varactor that LVS keeps."""
    count = len(pattern)
    gates = [index * VAR_PITCH for index in range(count)]
    strips = [(index - 0.5) * VAR_PITCH for index in range(count + 1)]
    dummies = (-VAR_PITCH, count * VAR_PITCH)

    # tap and implant
    left, right = strips[0] - 0.205, strips[-1] + 0.205
    pen.box("tap", left, 0, right, w)
    pen.box("nsdm", left - 0.125, -0.125, right + 0.125, w + 0.125)

    # tap strips up to met2
    for x in strips:
        cuts(pen, "licon", x - 0.085, 0.12, x + 0.085, w - 0.12, 0.17, 0.17)
        pen.box("li", x - 0.085, 0.05, x + 0.085, w - 0.05)
        cuts(pen, "mcon", x - 0.085, 0.12, x + 0.085, w - 0.12, 0.17, 0.19)
        pen.box("m1", x - 0.13, 0.05, x + 0.13, w - 0.05)
        cuts(pen, "via", x - 0.075, 0.15, x + 0.075, w - 0.15, 0.15, 0.17)
        pen.box("m2", x - 0.13, 0.05, x + 0.13, w - 0.05)

    # gates
    pads = {"a": (w + 0.15, w + 0.48), "b": (-0.48, -0.15)}
    for x, kind in zip(gates, pattern):
        low, high = pads[kind]
        pen.box("poly", x - l / 2, min(low, -0.15), x + l / 2, max(high, w + 0.15))
        pen.box("poly", x - 0.135, low, x + 0.135, high)
        pen.box("licon", x - 0.085, low + 0.08, x + 0.085, high - 0.08)
        pen.box("li", x - 0.085, low, x + 0.085, high)
        pen.box("mcon", x - 0.085, low + 0.08, x + 0.085, high - 0.08)

    # dummies, contacted on the side that no gate bus leaves by
    for x, strip, (low, high) in ((dummies[0], strips[0], pads["b"]), (dummies[1], strips[-1], pads["a"])):
        pen.box("poly", x - l / 2, -0.15, x + l / 2, w + 0.15)
        pen.box("poly", x - 0.135, low, x + 0.135, high)
        pen.box("licon", x - 0.085, low + 0.08, x + 0.085, high - 0.08)
        pen.box("li", min(x, strip) - 0.085, low, max(x, strip) + 0.085, high)
        pen.box("li", strip - 0.085, min(low, 0.05), strip + 0.085, max(high, w - 0.05))
    for low, high in pads.values():
        pen.box("npc", dummies[0] - 0.185, low - 0.02, dummies[1] + 0.185, high + 0.02)

    # gate buses
    buses = {}
    for kind, (low, high) in pads.items():
        xs = [x for x, each in zip(gates, pattern) if each == kind]
        buses[kind] = pen.box("m1", xs[0] - 0.145, low, xs[-1] + 0.145, high)
    return {"a": buses["a"], "b": buses["b"], "strips": (strips[0], strips[-1])}


def varactor_array(pen, y0):
    """Three rows of alternating gp and gn gates centred on the axis, in one n-well on VT.

    Turned by 180 degrees, the array maps onto itself with gp and gn exchanged. The gp gates are
    contacted above each row and leave to the left, the gn gates below and to the right."""
    x0 = -(VAR_GATES - 1) / 2 * VAR_PITCH
    pattern = ["a" if index % 2 == 0 else "b" for index in range(VAR_GATES)]
    rows = [varactor_row(pen.moved(x0, y0 + index * VAR_ROW), pattern) for index in range(VAR_ROWS)]
    top = y0 + (VAR_ROWS - 1) * VAR_ROW + 5.0
    edge = x0 - VAR_PITCH - 0.43
    well = pen.box("nwell", edge, y0 - 0.7, -edge, top + 0.7)

    # VT sheet over the tap strips
    strips = rows[0]["strips"]
    sheet = pen.box("m2", strips[0] + x0 - 0.13, y0 + 0.05, strips[1] + x0 + 0.13, top - 0.05)

    # gate buses out to the lines beside the array
    for index, bus in enumerate(rows):
        dy = y0 + index * VAR_ROW
        pen.box("m1", -28.5, bus["a"][1] + dy, bus["a"][2] + x0, bus["a"][3] + dy)
        pen.box("m1", bus["b"][0] + x0, bus["b"][1] + dy, 28.5, bus["b"][3] + dy)
    return {"sheet": sheet, "well": well, "top": top + 0.48}


# finger widths of the four rows, bottom up. The top row is narrower, so that its own tap reaches it.
FILTER_ROWS = (25, 25, 25, 12)
FILTER_X = -101.5


def cap_column(pen, lines):
    """Gate-oxide capacitors in a column beside the MIM grid, source, drain and body on vss.

    lines gives each row's gate line, a met2 column at x 2.2 (outer) or 46.5 (inner) from the
    row's left end, and every row's diffusion is within 15 um of its own tap or of the tap of the
    row above. A met1 rail at x 50.45 joins the rows' vss and meets the MIM bottom plate above
    the column. Returns the lowest y of each gate line."""
    starts, y, pitch = {}, -98.9, snap(8 + 0.33)
    for w, line in zip(FILTER_ROWS, lines):
        row = pen.moved(0, y)
        device = mos(row, "sky130_fd_pr__nfet_01v8", w, 8, 6, dummies=0)
        gate, source, body = device["gate"], device["source"], device["body"]

        # drains, source bus and body on vss
        for index in (1, 3, 5):
            row.box("m1", index * pitch - 0.13, source[1], index * pitch + 0.13, 0.1)
        row.box("m1", -0.165, body[1], 0.35, source[3])
        row.box("m1", body[0], body[1], 50.85, body[3])
        row.box("m1", source[0], source[1], 50.85, source[3])

        # gate bus out to its line
        x = 2.2 if line == "outer" else 46.5
        middle = (gate[1] + gate[3]) / 2
        row.box("m1", min(x, gate[0]), gate[1], max(x + 0.7, gate[2]), gate[3])
        row.box("via", x + 0.275, middle - 0.075, x + 0.425, middle + 0.075)
        starts.setdefault(line, y + middle - 0.35)
        y += w + 3.1

    # vss rail, and its stack to the plate clear of the MIMs
    pen.box("m1", 50.45, -98.9 - 2.11, 50.85, 1.0)
    stack(pen, "m1", "m3", 50.45, 0.6, 50.85, 1.0)
    pen.box("m3", 50.45, 0.0, 51.3, 1.0)
    return starts


def ptap_strip(pen, x0, y0, x1, y1):
    pen.box("tap", x0, y0, x1, y1)
    pen.box("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    pen.box("li", x0, y0, x1, y1)
    cuts(pen, "licon", x0 + 0.12, y0 + 0.06, x1 - 0.12, y1 - 0.06, 0.17, 0.17)
    cuts(pen, "mcon", x0 + 0.12, y0 + 0.06, x1 - 0.12, y1 - 0.06, 0.17, 0.19)
    return pen.box("m1", x0, y0, x1, y1)


def ladder_block(pen, joint):
    """A filter string of 16 pieces under a ladder string of 24, pieces of 20 um, with every end
    on the outer side at local x 0. The filter's top end joins the ladder after piece joint
    (15 or 23) through a met2 column; its bottom end drops to a MIM tab."""
    res_string(pen.moved(0, 4.0), 0.35, 20.0, 16)
    res_string(pen.moved(0, LADDER_Y), 0.35, 20.0, 24)
    top = LADDER_Y + 23

    def exit_via(y, half=0.175):
        pen.box("m1", -3.5, y - half, -1.0, y + half)
        pen.box("m1", -3.4, y - 0.2, -3.0, y + 0.2)
        pen.box("via", -3.275, y - 0.075, -3.125, y + 0.075)
        pen.box("m2", -3.4, y - 0.2, -3.0, y + 0.2)

    # filter top end to the ladder
    exit_via(19.0)
    exit_via(top)
    if joint == 23:
        pen.box("m2", -3.5, 18.8, -2.9, 47.3)
    else:
        exit_via(LADDER_Y + joint + 0.5, half=0.2)
        pen.box("m2", -3.5, 18.8, -2.9, LADDER_Y + joint + 0.7)
        pen.box("m2", -3.5, top - 0.2, -2.9, 47.3)

    # filter bottom end down to the MIM tab
    exit_via(4.0)
    pen.box("m2", -3.5, 2.9, -2.9, 4.2)
    stack(pen, "m2", "m4", -3.9, 1.6, -2.5, 3.0)

    # ladder bottom end
    pen.box("m1", -5.6, LADDER_Y - 0.175, -1.0, LADDER_Y + 0.175)


def frolc_varactor(layout):
    cell = layout.create_cell("frolc_varactor")
    pen = Pen(cell)

    # CAPACITOR GRID
    # cvt as MIMs on the axis, the vgb and vmid filters as gate oxide in the columns either side
    grid = mim_array(pen, 50, 50, 2, 2, -50.5, -101.0)
    pen.box("m3", -50.7, -101.2, 50.7, 0.2)
    # The tab pad sits 1.4 um above the plate, since capm.11 wants 1.34 um to unrelated met3.
    pen.box("m4", 0.4, grid[3] - 1.0, 2.4, 3.0)
    stack(pen, "m3", "m4", 0.4, 1.6, 2.4, 3.0)
    left = cap_column(pen.moved(FILTER_X, 0), ["outer"] * 4)
    right = cap_column(pen.moved(mirror=True).moved(FILTER_X, 0), ["inner", "inner", "outer", "outer"])
    # gate lines: vgb to its filter tab on the left and to the feed bus on the right, vmid to its tab
    pen.box("m2", FILTER_X + 2.2, left["outer"], FILTER_X + 2.9, 2.0)
    pen.box("m2", -FILTER_X - 2.9, right["outer"], -FILTER_X - 2.2, 2.0)
    pen.box("m2", -FILTER_X - 47.2, right["inner"], -FILTER_X - 46.5, 4.0)
    pin(pen, "m4", (98.5, 1.6, 99.9, 3.0), "vmid")

    # REFERENCE LADDER
    # r5 and r4 with the vgb filter on the left, r2 and r1 with the vmid filter on the right
    ladder_block(pen.moved(-96.0, 0), 15)
    ladder_block(pen.moved(mirror=True).moved(-96.0, 0), 23)
    pen.box("m2", -99.5, 46.7, 99.5, 47.3)
    pin(pen, "m2", (-0.5, 46.7, 0.5, 47.3), "vpre")
    pin(pen, "m1", (-101.6, LADDER_Y - 0.175, -100.4, LADDER_Y + 0.175), "vdd")
    stack(pen, "m1", "m3", 100.4, LADDER_Y - 0.7, 101.6, LADDER_Y + 0.7)
    # down to the vss tie of the top capacitor row
    top_row = -98.9 + sum(w + 3.1 for w in FILTER_ROWS[:-1])
    pen.box("m3", 100.4, top_row - 2.11, 101.6, LADDER_Y + 0.7)
    stack(pen, "m1", "m3", 101.15, top_row - 2.11, 101.665, top_row - 0.75)

    # VARACTORS
    array = varactor_array(pen, 24.2)
    well = array["well"]
    bottom = ptap_strip(pen, well[0], well[1] - 1.1, well[2], well[1] - 0.6)
    top = ptap_strip(pen, well[0], well[3] + 0.6, well[2], well[3] + 1.1)
    for side in (-1, 1):
        x0, x1 = sorted((side * (well[2] + 0.8), side * (well[2] + 1.4)))
        for strip in (bottom, top):
            pen.box("m1", min(x0, strip[0]), strip[1], max(x1, strip[2]), strip[3])
            cuts(pen, "via", x0 + 0.1, strip[1] + 0.05, x1 - 0.1, strip[3] - 0.05, 0.15, 0.17)
        pen.box("m2", x0, bottom[1], x1, top[3])
    pin(pen, "m1", bottom, "vss")
    pen.box("m1", 7.2, 0.6, 7.8, bottom[3])
    stack(pen, "m1", "m3", 6.8, 0.6, 8.2, 2.0)
    pen.box("m3", 6.8, 0.0, 8.2, 2.0)

    # TUNING NODE
    # xrvt lies across the axis, vtune on its left head and vt on its right one
    res_high_po(pen.moved(-0.3, 8.0, turn=True), 5.73, 0.6)
    pin(pen, "m1", (-2.3, 5.3, -0.3, 10.7), "vtune")
    stack(pen, "m1", "m3", 0.3, 5.3, 2.3, 10.7)
    pen.box("m3", 0.4, 1.6, 2.3, 10.7)
    pen.box("m2", 0.4, 5.3, 2.3, array["sheet"][1] + 1.0)

    # GATE FEEDS AND COUPLING MIMS
    # the TN half is the TP half mirrored about the axis
    pen.box("m2", -99.9, 3.4, -FILTER_X - 46.5, 4.0)
    for side, tank in ((pen, "tp"), (pen.moved(mirror=True), "tn")):
        # one 1 um piece, gate on its left head and vgb on its right one
        res_high_po(side.moved(-25.8, 10.0, turn=True), 0.35, 1.0)
        side.box("m1", -28.5, 9.825, -25.85, 10.175)
        side.box("m1", -28.5, 9.825, -27.9, array["top"])
        side.box("m1", -24.5, 9.8, -21.5, 10.2)
        side.box("via", -21.975, 9.925, -21.825, 10.075)
        side.box("m2", -22.3, 3.4, -21.5, 10.2)
        plate = cap_mim_m3_1(side, 39.0, 39.0, -71.5, 5.0)
        side.box("m3", -32.5, 30.0, -27.6, 32.0)
        stack(side, "m1", "m3", -28.8, 30.0, -27.6, 32.0)
        pin(side, "m4", plate, tank)
    return cell


# FROLC_FLOORPLAN

LEAVES = ["frolc_core", "frolc_varactor", "frolc_bank", "frolc_nbias", "frolc_pbias"]
GAP = 5.0


def pin_shape(cell, name):
    """The label point of a pin and the box of the metal under it, in the cell's frame."""
    layout = cell.layout()
    for layer, (number, datatype) in LABEL.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for text in cell.shapes(index).each():
            if text.is_text() and text.text_string == name:
                point = db.DPoint(text.dtext.x, text.dtext.y)
                metal = cell.shapes(layout.layer(*LAYERS[layer]))
                boxes = [shape.dbbox() for shape in metal.each_touching(db.DBox(point, point))]
                return point, max(boxes, key=lambda box: box.area())
    raise ValueError(f"{cell.name} has no pin {name}")


def frolc_floorplan(layout):
    """The leaves about the tank axis, placed only and not wired.

    The core sits on the axis with the varactor above it, turned so that its coupling MIMs face
    the core, and the bank below it. pbias is on the TP side and nbias on the TN side, both with
    their pins towards the core."""
    cell = layout.create_cell("frolc_floorplan")
    leaves = {}
    for name in LEAVES:
        if layout.has_cell(name):
            leaves[name] = layout.cell(name)
        else:
            print(f"{name}: not drawn, not placed")
    core = leaves["frolc_core"].dbbox()
    places = {"frolc_core": db.DTrans()}
    if "frolc_varactor" in leaves:
        box = leaves["frolc_varactor"].dbbox()
        places["frolc_varactor"] = db.DTrans(db.DTrans.M0, db.DVector(0, core.top + GAP + box.top))
    if "frolc_bank" in leaves:
        box = leaves["frolc_bank"].dbbox()
        places["frolc_bank"] = db.DTrans(db.DVector(0, core.bottom - GAP - box.top))
    if "frolc_nbias" in leaves:
        box = leaves["frolc_nbias"].dbbox()
        places["frolc_nbias"] = db.DTrans(db.DVector(core.right + GAP - box.left, core.bottom - box.bottom))
    if "frolc_pbias" in leaves:
        box = leaves["frolc_pbias"].dbbox()
        places["frolc_pbias"] = db.DTrans(db.DTrans.M90, db.DVector(core.left - GAP + box.left, core.bottom - box.bottom))
    for name, place in places.items():
        cell.insert(db.DCellInstArray(leaves[name].cell_index(), place))

    # TANK ROUTES
    # from the core's pin to the nearest point of the other leaf's pin metal
    for tank in ("tp", "tn"):
        start, _ = pin_shape(leaves["frolc_core"], tank)
        for name in ("frolc_varactor", "frolc_bank"):
            if name not in places:
                continue
            _, box = pin_shape(leaves[name], tank)
            box = box.transformed(places[name])
            dx = max(box.left - start.x, 0.0, start.x - box.right)
            dy = max(box.bottom - start.y, 0.0, start.y - box.top)
            print(f"{tank}: frolc_core to {name} {dx + dy:.1f} um")
    return cell


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    for leaf in (frolc_core, frolc_bank, frolc_nbias, frolc_pbias, frolc_varactor):
        write(layout, leaf(layout))
    write(layout, frolc_floorplan(layout))


if __name__ == "__main__":
    main()
