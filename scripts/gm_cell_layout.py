"""Layout of gm_cell, drawn with gdstk into build/gds/gm_cell.gds."""

import os
import re
import sys
from pathlib import Path

import gdstk

# mim sizes, retuned after extraction
COMPENSATION_SIDE = 8.5
CROSS_SIDE = 8.38

GRID = 0.005
PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "vtune", "vcm", "ibias"]

# rules from the kit's klayout deck and magic tech file
LICON = 0.17
LICON_SPACE = 0.17
LICON_GATE = 0.06
DIFF_END = LICON + 2 * LICON_GATE
POLY_OVERHANG = 0.13
POLY_LICON_DIFF = 0.235
POLY_LICON_ENCLOSURE = 0.08
LI_LICON_ENCLOSURE = 0.08
MCON = 0.17
MCON_SPACE = 0.19
IMPLANT_ENCLOSURE = 0.125
LVTN_ENCLOSURE = 0.18
VIA1 = 0.15
VIA2 = 0.2
VIA3 = 0.2
CAPM_VIA3_ENCLOSURE = 0.2
M3_CAPM_ENCLOSURE = 0.14
BOTTOM_PLATE_SPACE = 1.2

# drawing widths of this cell
M1_WIDTH = 0.26
TRACK = 0.30
TRACK_PITCH = 0.5
SPINE = 0.43
TAP_HEIGHT = 0.41


def snap(value):
    return round(value / GRID) * GRID


def kit_layers():
    lyp = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    text = lyp.read_text()
    layers = {}
    for name, source in re.findall(r"<name>(\S+) - \S+</name>\s*<source>(\d+/\d+)@1</source>", text):
        layer, datatype = source.split("/")
        layers[name] = (int(layer), int(datatype))
    return layers


LAYERS = kit_layers()


def layer(name):
    return LAYERS[name]


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, name, x0, y0, x1, y1):
        number, datatype = layer(name)
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def square(self, name, x, y, side):
        self.box(name, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def label(self, name, text, x, y):
        number, datatype = layer(name)
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))


def contact_centres(start, stop, size, space, margin):
    """Centres of a column of cuts between start and stop, centred."""
    span = stop - start - 2 * margin
    count = max(1, int((span - size) / (size + space) + 1e-9) + 1)
    pitch = size + space
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [snap(first + k * pitch) for k in range(count)]


class Vertical:
    """A met1 line at x from a device terminal, later stretched to its net's track."""

    def __init__(self, net, x, y0, y1):
        self.net, self.x, self.y0, self.y1 = net, x, y0, y1


class Strip:
    """One diffusion of a multi-finger mos, its regions' nets and its gates' nets and sides."""

    def __init__(self, drawing, x, y, w, l, nets, gates, pmos=False, lvt=False):
        assert len(nets) == len(gates) + 1
        self.x, self.y, self.w, self.l = x, y, w, l
        self.pitch = l + DIFF_END
        self.length = len(gates) * self.pitch + DIFF_END
        self.verticals = []
        d = drawing

        # diffusion and implants
        top = y + w
        d.box("diff.drawing", x, y, x + self.length, top)
        implant = "psdm.drawing" if pmos else "nsdm.drawing"
        e = IMPLANT_ENCLOSURE
        d.box(implant, x - e, y - e, x + self.length + e, top + e)
        if lvt:
            e = LVTN_ENCLOSURE
            d.box("lvtn.drawing", x - e, y - e, x + self.length + e, top + e)

        # source and drain columns
        licons = contact_centres(y, top, LICON, LICON_SPACE, 0.06)
        mcons = contact_centres(licons[0] - LICON / 2, licons[-1] + LICON / 2, MCON, MCON_SPACE, 0)
        li0 = min(licons[0] - LICON / 2 - LI_LICON_ENCLOSURE, y + w / 2 - 0.2)
        li1 = max(licons[-1] + LICON / 2 + LI_LICON_ENCLOSURE, y + w / 2 + 0.2)
        self.columns = []
        for index, net in enumerate(nets):
            cx = snap(x + DIFF_END / 2 + index * self.pitch)
            self.columns.append(cx)
            for cy in licons:
                d.square("licon1.drawing", cx, cy, LICON)
            d.box("li1.drawing", cx - LICON / 2, li0, cx + LICON / 2, li1)
            for cy in mcons:
                d.square("mcon.drawing", cx, cy, MCON)
            self.verticals.append(Vertical(net, cx, mcons[0] - 0.145, mcons[-1] + 0.145))

        # gates, each contacted on its own side
        pad_offset = POLY_LICON_DIFF + LICON / 2
        pad_y = {"t": top + pad_offset, "b": y - pad_offset}
        self.pad_y = pad_y
        pads = {"t": [], "b": []}
        for index, (net, side) in enumerate(gates):
            gx0 = x + DIFF_END + index * self.pitch
            gx = snap(gx0 + l / 2)
            py = pad_y[side]
            reach = pad_offset + LICON / 2 + POLY_LICON_ENCLOSURE
            if side == "t":
                d.box("poly.drawing", gx0, y - POLY_OVERHANG, gx0 + l, top + reach)
            else:
                d.box("poly.drawing", gx0, y - reach, gx0 + l, top + POLY_OVERHANG)
            d.square("licon1.drawing", gx, py, LICON)
            d.square("mcon.drawing", gx, py, MCON)
            pads[side].append((gx, net))
            self.verticals.append(Vertical(net, gx, py - 0.145, py + 0.145))

        # li straps over runs of neighbouring pads of one net, npc over each side's pads
        for side, row in pads.items():
            if not row:
                continue
            py = pad_y[side]
            run = [row[0]]
            for pad in row[1:] + [(None, None)]:
                if pad[1] == run[-1][1]:
                    run.append(pad)
                    continue
                d.box("li1.drawing", run[0][0] - 0.185, py - LICON / 2, run[-1][0] + 0.185, py + LICON / 2)
                run = [pad]
            d.box("npc.drawing", row[0][0] - 0.185, py - 0.185, row[-1][0] + 0.185, py + 0.185)


class Resistor:
    """res_high_po_0p35 segments laid along x, stacked in y, joined end to end in met1."""

    def __init__(self, drawing, x, y, length, segments, pitch, first, last):
        d = drawing
        self.verticals = []
        width = 0.35
        head = 2.08
        ys = [y + k * pitch for k in range(segments)]
        x0, x1 = x, x + length + 2 * head
        for sy in ys:
            d.box("poly.drawing", x0, sy - width / 2, x1, sy + width / 2)
            d.box("poly.res", x0 + head, sy - width / 2, x1 - head, sy + width / 2)
            for ex in (x0 + head - 2.0, x1 - head):
                d.box("licon1.drawing", ex, sy - 0.095, ex + 2.0, sy + 0.095)
                d.box("li1.drawing", ex - 0.08, sy - width / 2, ex + 2.08, sy + width / 2)
                for cx in contact_centres(ex, ex + 2.0, MCON, MCON_SPACE, 0.1):
                    d.square("mcon.drawing", cx, sy, MCON)
                d.box("met1.drawing", ex + 0.03, sy - 0.15, ex + 1.97, sy + 0.15)
        d.box("rpm.drawing", x0 - 0.2, ys[0] - 0.635, x1 + 0.2, ys[-1] + 0.635)
        d.box("npc.drawing", x0 - 0.095, ys[0] - 0.27, x1 + 0.095, ys[-1] + 0.27)
        d.box("psdm.drawing", x0 - 0.775, ys[0] - 0.95, x1 + 0.775, ys[-1] + 0.95)

        # serpentine joints in met1 at alternate ends
        for k in range(segments - 1):
            ex = x1 - head + 1.0 if k % 2 == 0 else x0 + head - 1.0
            d.box("met1.drawing", ex - 0.5, ys[k] - 0.15, ex + 0.5, ys[k + 1] + 0.15)
        start_x = x0 + head - 1.0
        end_x = (x1 - head + 1.0) if segments % 2 == 1 else (x0 + head - 1.0)
        self.verticals.append(Vertical(first, snap(start_x - 0.6), ys[0] - 0.15, ys[0] + 0.15))
        self.verticals.append(Vertical(last, snap(end_x + (0.6 if segments % 2 else -0.6)),
                                       ys[-1] - 0.15, ys[-1] + 0.15))


def tap_column(drawing, x, y0, y1, pmos):
    """A vertical tap strip at x, its met1 reaching the tap rows at y0 and y1."""
    d = drawing
    h = TAP_HEIGHT
    d.box("tap.drawing", x - h / 2, y0, x + h / 2, y1)
    implant = "nsdm.drawing" if pmos else "psdm.drawing"
    e = IMPLANT_ENCLOSURE
    d.box(implant, x - h / 2 - e, y0 - h / 2 - e, x + h / 2 + e, y1 + h / 2 + e)
    for cy in contact_centres(y0 + 0.5, y1 - 0.5, LICON, LICON_SPACE, 0.12):
        d.square("licon1.drawing", x, cy, LICON)
    d.box("li1.drawing", x - LICON / 2, y0, x + LICON / 2, y1)
    for cy in contact_centres(y0 + 0.5, y1 - 0.5, MCON, MCON_SPACE, 0.1):
        d.square("mcon.drawing", x, cy, MCON)
    d.box("met1.drawing", x - 0.16, y0, x + 0.16, y1)


def tap_row(drawing, x0, x1, y, pmos):
    """A tap strip centred on y with li and met1 along it."""
    d = drawing
    h = TAP_HEIGHT
    d.box("tap.drawing", x0, y - h / 2, x1, y + h / 2)
    implant = "nsdm.drawing" if pmos else "psdm.drawing"
    e = IMPLANT_ENCLOSURE
    d.box(implant, x0 - e, y - h / 2 - e, x1 + e, y + h / 2 + e)
    for cx in contact_centres(x0, x1, LICON, LICON_SPACE, 0.12):
        d.square("licon1.drawing", cx, y, LICON)
    d.box("li1.drawing", x0, y - LICON / 2, x1, y + LICON / 2)
    for cx in contact_centres(x0, x1, MCON, MCON_SPACE, 0.1):
        d.square("mcon.drawing", cx, y, MCON)
    d.box("met1.drawing", x0, y - 0.16, x1, y + 0.16)


class Band:
    """A row of strips with its met2 tracks below, over and above the diffusions."""

    def __init__(self, name):
        self.name = name
        self.parts = []
        self.tracks = {}

    def add(self, part):
        self.parts.append(part)
        return part

    def verticals(self):
        return [v for part in self.parts for v in part.verticals]


class Builder:
    def __init__(self):
        self.d = Drawing("gm_cell")
        self.bands = []
        self.spines = {}
        self.track_list = []
        self.reach = {}

    def place_tracks(self, band, below, over, above, y_diff0, y_diff1, y_pad_bottom, y_pad_top):
        """Give each net of the band one met2 track: below the pads, over the diffusion or above."""
        for k, net in enumerate(below):
            band.tracks[net] = snap(y_pad_bottom - 0.45 - k * TRACK_PITCH)
        if over:
            ys = contact_centres(y_diff0, y_diff1, TRACK, TRACK_PITCH - TRACK, 0.2)
            assert len(ys) >= len(over), (band.name, len(ys), over)
            for net, ty in zip(over, ys):
                band.tracks[net] = ty
        for k, net in enumerate(above):
            band.tracks[net] = snap(y_pad_top + 0.45 + k * TRACK_PITCH)
        lowest = min(band.tracks.values()) - TRACK / 2
        highest = max(band.tracks.values()) + TRACK / 2
        return lowest, highest

    def wire_band(self, band):
        """Stretch every vertical to its net's track, drop via1 there and draw the tracks."""
        d = self.d
        spans = {}
        for v in band.verticals():
            net = v.net
            ty = band.tracks[net]
            y0 = min(v.y0, ty - 0.16)
            y1 = max(v.y1, ty + 0.16)
            d.box("met1.drawing", v.x - M1_WIDTH / 2, y0, v.x + M1_WIDTH / 2, y1)
            d.square("via.drawing", v.x, ty, VIA1)
            spans.setdefault(net, []).append(v.x)
        for net, ty in band.tracks.items():
            xs = spans.get(net, []) + self.reach.get((net, ty), [])
            if net in self.spines:
                xs = xs + [self.spines[net]]
            assert xs, (band.name, net)
            x0, x1 = min(xs) - 0.25, max(xs) + 0.25
            d.box("met2.drawing", x0, ty - TRACK / 2, x1, ty + TRACK / 2)
            self.track_list.append((net, ty, x0, x1))

    def draw_spines(self):
        d = self.d
        for net, sx in self.spines.items():
            ys = [ty for n, ty, _, _ in self.track_list if n == net]
            if len(ys) < 2:
                continue
            d.box("met3.drawing", sx - SPINE / 2, min(ys) - 0.3, sx + SPINE / 2, max(ys) + 0.3)
            for ty in ys:
                d.square("via2.drawing", sx, ty, VIA2)


def mim(builder, x, y, side, facing, top_net, top_y, bottom_net, bottom_y):
    """A cap_mim_m3_1 with capm corner at (x, y), its tabs facing +1 (right) or -1 (left)."""
    d = builder.d
    d.box("capm.drawing", x, y, x + side, y + side)
    e = M3_CAPM_ENCLOSURE
    d.box("met3.drawing", x - e, y - e, x + side + e, y + side + e)
    inset = CAPM_VIA3_ENCLOSURE + 0.1
    d.box("met4.drawing", x + inset - 0.1, y + inset - 0.1, x + side - inset + 0.1, y + side - inset + 0.1)
    for cx in contact_centres(x + inset, x + side - inset, VIA3, 0.2, 0):
        for cy in contact_centres(y + inset, y + side - inset, VIA3, 0.2, 0):
            d.square("via3.drawing", cx, cy, VIA3)
    edge = x + side + e if facing > 0 else x - e
    inner = x + side - inset if facing > 0 else x + inset

    # bottom plate tab in met3, down to its track
    assert y + 0.5 < bottom_y < y + side - 0.5
    bx = snap(edge + facing * 0.5)
    d.box("met3.drawing", edge, bottom_y - 0.25, bx + facing * 0.3, bottom_y + 0.25)
    d.square("via2.drawing", bx, bottom_y, VIA2)

    # top plate tab in met4, through a met3 pad clear of the bottom plate
    assert y + 0.5 < top_y < y + side - 0.5
    px = snap(edge + facing * (BOTTOM_PLATE_SPACE + 0.6))
    d.box("met4.drawing", inner, top_y - 0.4, px + facing * 0.4, top_y + 0.4)
    d.square("via3.drawing", px, top_y, VIA3)
    d.box("met3.drawing", px - 0.35, top_y - 0.35, px + 0.35, top_y + 0.35)
    d.square("via2.drawing", px, top_y, VIA2)
    builder.reach.setdefault((top_net, top_y), []).append(px)
    builder.reach.setdefault((bottom_net, bottom_y), []).append(bx)


def pairs(order, outer, drains, gates):
    """Regions and gates of pairs of fingers that share a drain, with outer between pairs."""
    nets, fingers = [outer], []
    for unit in order:
        nets += [drains[unit], outer]
        fingers += [gates[unit], gates[unit]]
    return nets, fingers


class Plan:
    """Bands stacked upwards from y = 0, each a row of strips with its tracks."""

    def __init__(self, builder):
        self.b = builder
        self.y = 0.0
        self.taps = []

    def tap(self, x0, x1, pmos):
        y = snap(self.y + 0.6)
        tap_row(self.b.d, x0, x1, y, pmos)
        net = "vdd" if pmos else "vss"
        vias = contact_centres(x0 + 0.2, x1 - 0.2, VIA1, 1.2, 0)
        for vx in vias:
            self.b.d.square("via.drawing", vx, y, VIA1)
        self.taps.append((net, y, x0, x1))
        self.y = y + 0.6
        return y

    def band(self, name, strips, below=(), over=(), above=(), pmos=False):
        b = self.b
        band = Band(name)
        nb = len(below)
        pad_bottom = self.y + (0.6 + (nb - 1) * TRACK_PITCH if nb else 0.45)
        y_diff = snap(pad_bottom + POLY_LICON_DIFF + LICON / 2)
        for x, w, l, nets, gates, lvt in strips:
            band.add(Strip(b.d, x, y_diff, w, l, nets, gates, pmos=pmos, lvt=lvt))
        tallest = max(s.w for s in band.parts)
        shortest = min(s.w for s in band.parts)
        pad_top = y_diff + tallest + POLY_LICON_DIFF + LICON / 2
        lowest, highest = b.place_tracks(band, below, over, above, y_diff, y_diff + shortest,
                                         pad_bottom, pad_top)
        band.bottom = min(lowest, pad_bottom - 0.3)
        band.top = max(highest, pad_top + 0.3)
        b.bands.append(band)
        self.y = band.top
        return band


def build():
    b = Builder()
    d = b.d
    plan = Plan(b)
    left, right = 1.0, 49.5

    # bias resistor, three 46.315 um segments for the resistance of one 140 um body
    plan.tap(left, right, False)
    band = Band("resistor")
    res_y = snap(plan.y + 1.6)
    band.add(Resistor(d, 2.0, res_y, 46.315, 3, 1.5, "pt", "ibias"))
    band.tracks = {"pt": snap(res_y - 1.25), "ibias": snap(res_y + 3.0 + 1.25)}
    band.top = res_y + 3.0 + 1.5
    b.bands.append(band)
    plan.y = band.top
    plan.tap(left, right, False)

    # cmfb sense and reference array, sense pair outside
    plan.band("cmfb", [(6.0, 1.0, 5.25, ["xs", "vss", "xr", "vss", "xs"],
                        [("outp", "t"), ("vcm", "t"), ("vcm", "t"), ("outn", "b")], False)],
              below=["outn", "xs"], above=["vss", "xr", "vcm", "outp"])
    plan.tap(left, right, False)

    # assistant loads, l 20
    plan.band("load_a", [(3.0, 1.64, 20.0, ["ma", "vss", "ga"], [("ma", "t"), ("ma", "t")], False)],
              below=["ga", "vss"], above=["ma"])
    plan.tap(left, right, False)
    plan.band("load_b", [(3.0, 1.64, 20.0, ["gb", "vss", "mb"], [("mb", "t"), ("mb", "t")], False)],
              below=["gb", "vss"], above=["mb"])
    plan.tap(left, right, False)

    # triode pair and replica in common centroid (a b ra rb b a), dummies at both ends; the
    # diffusion breaks between the held drains xa and xb, which no shared region can join
    inp, inn, dummy = ("inp", "t"), ("inn", "b"), ("vss", "t")
    plan.band("triode", [
        (11.0, 1.55, 3.0, ["vss", "vss", "xa"], [dummy, inp], False),
        (18.52, 1.55, 3.0, ["xb", "vss", "xr", "vss", "xb"], [inn, inp, inn, inn], False),
        (32.62, 1.55, 3.0, ["xa", "vss", "vss"], [inp, dummy], False)],
        below=["inn", "vss", "xb"], above=["inp", "xr", "xa"])
    plan.tap(left, right, False)

    # cascodes, replica cascodes and cmfb cascodes, lvt
    m3a = ["outp", "xa"] * 3 + ["outp"]
    m3b = ["outn", "xb"] * 3 + ["outn"]
    plan.band("cascode", [
        (12.0, 0.5, 0.6, m3a, [("ga", "t")] * 6, True),
        (19.13, 0.535, 0.6, ["pm", "xr"] * 4 + ["pm"], [("ga", "t")] * 4 + [("gb", "b")] * 4, True),
        (28.04, 0.55, 0.6, ["cd", "xs", "cd"], [("ga", "t"), ("gb", "b")], True),
        (31.61, 0.5, 0.6, m3b, [("gb", "t")] * 6, True)],
        below=["xa", "xr", "xs", "xb"], above=["ga", "outp", "pm", "cd", "outn", "gb"])
    plan.tap(left, right, False)

    # pmos region in one nwell
    plan.y += 0.8
    well_bottom = plan.y
    pleft, pright = -3.6, 55.0
    plan.tap(pleft, pright, True)

    # assistant input pairs, interdigitated
    drains = {"1": "ma", "2": "ga"}
    gates = {"1": ("vtune", "t"), "2": ("xa", "b")}
    nets_a, fingers_a = pairs("12211221", "ta", drains, gates)
    drains = {"1": "mb", "2": "gb"}
    gates = {"1": ("vtune", "t"), "2": ("xb", "b")}
    nets_b, fingers_b = pairs("12211221", "tb", drains, gates)
    plan.band("assistant", [(-2.5, 7.0, 1.43, nets_a, fingers_a, False),
                            (26.69, 7.0, 1.43, nets_b, fingers_b, False)],
              below=["xa", "xb"], over=["ta", "ma", "ga", "gb", "mb", "tb"], above=["vtune"], pmos=True)
    plan.tap(pleft, pright, True)

    # tails, bias diode and cmfb mirror
    plan.band("bias", [
        (8.0, 6.4, 1.0, ["ta", "vdd"], [("pt", "t")], True),
        (20.0, 4.0, 1.0, ["vdd", "pt"], [("pt", "t")], True),
        (24.0, 4.0, 1.5, ["cd", "vdd", "pm"], [("cd", "t"), ("cd", "t")], False),
        (40.0, 6.4, 1.0, ["vdd", "tb"], [("pt", "t")], True)],
        below=["ta", "tb"], over=["vdd", "pt", "cd", "pm"], pmos=True)
    plan.tap(pleft, pright, True)

    # loads in common centroid with dummies, diode outside
    drains = {"c": "yd", "a": "ya", "b": "yb"}
    order = "cabbac"
    nets, fingers = ["vdd", "vdd"], [("vdd", "b")]
    for unit in order:
        nets += [drains[unit], "vdd"]
        fingers += [("pm", "t"), ("pm", "t")]
    nets += ["vdd"]
    fingers += [("vdd", "b")]
    plan.band("loads", [(2.8, 18.0, 3.0, nets, fingers, False)],
              over=["vdd", "ya", "yd", "yb"], above=["pm"], pmos=True)
    plan.tap(pleft, pright, True)

    # load cascodes, lvt
    plan.band("load_cascodes", [
        (-2.5, 40.0, 4.0, ["outp", "ya", "outp", "ya", "outp"], [("ibias", "b")] * 4, True),
        (16.45, 40.0, 4.0, ["pm", "yd", "pm", "yd", "pm"], [("ibias", "b")] * 4, True),
        (35.4, 40.0, 4.0, ["outn", "yb", "outn", "yb", "outn"], [("ibias", "b")] * 4, True)],
        below=["ibias"], over=["ya", "yd", "yb", "outp", "pm", "outn"], pmos=True)
    top_tap = plan.tap(pleft, pright, True)
    well_top = plan.y

    # n-tap columns beside the 40 um fingers, which are too tall for the rows alone (LU.3)
    bottom_tap = max(y for net, y, *_ in plan.taps if y < top_tap)
    for x in (-3.3, 15.7, 34.65, 53.5):
        tap_column(d, x, bottom_tap, top_tap, True)
    d.box("nwell.drawing", pleft - 1.0, well_bottom - 0.2, pright + 1.0, well_top + 0.2)

    # net spines in met3
    b.spines = {
        "outp": 1.5, "ma": 2.3, "ta": 3.1, "vss": 3.9, "pt": 4.7, "ibias": 5.5,
        "xa": 10.0, "ga": 11.0, "ya": 13.0,
        "xs": 22.0, "xr": 23.0, "cd": 24.5, "pm": 25.5, "yd": 26.5, "vdd": 27.5,
        "yb": 37.0, "gb": 39.0, "xb": 40.0,
        "tb": 43.1, "mb": 43.9, "outn": 44.7,
    }

    # mim capacitors beside the triode and cascode rows, a side left and b side right
    tracks = {band.name: band.tracks for band in b.bands}
    rail = min(y for net, y, *_ in plan.taps if net == "vss" and y > tracks["cascode"]["ga"])
    low = snap(min(tracks["triode"][net] for net in ("inn", "xa", "inp", "xb")) - 1.0)
    high = snap(low + CROSS_SIDE + 1.5)
    for x, facing, cross_top, cross_bottom, comp_top in (
            (-1.5 - CROSS_SIDE, 1, "inn", "xa", "ga"),
            (48.0, -1, "inp", "xb", "gb")):
        mim(b, x, low, CROSS_SIDE, facing, cross_top, tracks["triode"][cross_top],
            cross_bottom, tracks["triode"][cross_bottom])
        cx = x + (CROSS_SIDE - COMPENSATION_SIDE if facing > 0 else 0)
        mim(b, cx, high, COMPENSATION_SIDE, facing, comp_top, tracks["cascode"][comp_top], "vss", rail)

    for band in b.bands:
        b.wire_band(band)
    for net, ty, x0, x1 in plan.taps:
        xs = [x0, x1] + b.reach.get((net, ty), [])
        d.box("met2.drawing", min(xs) - 0.25, ty - TRACK / 2, max(xs) + 0.25, ty + TRACK / 2)
        b.track_list.append((net, ty, min(xs) - 0.25, max(xs) + 0.25))
    b.draw_spines()

    # port pins and names of inner nets on met2
    labelled = set()
    for net, ty, x0, x1 in b.track_list:
        if net in labelled:
            continue
        labelled.add(net)
        if net in PORTS:
            d.box("met2.pin", x0 + 0.1, ty - TRACK / 2, x0 + 0.5, ty + TRACK / 2)
            d.label("met2.pin", net, x0 + 0.3, ty)
        else:
            d.label("met2.label", net, x0 + 0.3, ty)
    assert labelled >= set(PORTS), set(PORTS) - labelled
    return b


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/gm_cell.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    builder = build()
    library = gdstk.Library("gm_cell")
    library.add(builder.d.cell)
    library.write_gds(out)
