"""ref_buffer drawn from the kit's PCells, written as GDS."""

import math
import os
import re
import shutil
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

CELL = "ref_buffer"
ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0), "Metal2": (10, 0),
          "Via1": (19, 0), "Metal3": (30, 0), "Via2": (29, 0), "Metal4": (50, 0), "Via3": (49, 0), "Metal5": (67, 0),
          "Via4": (66, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0)}
LABEL, PIN = 25, 2  # datatypes of a metal's net labels and pins

# Rules used by construction (um)
STRIPE = 0.38          # a PCell's source/drain pitch is l + STRIPE; its contact stripes are 0.3 wide
CENTRE_GATE_L = 0.64   # from this gate length a gate contact fits between two risers
RAIL_GAP = 1.2         # active edge to rail
RAIL_H = 3.0           # rail width
PCELL_GAP = 1.2        # active to active between PCells
GROUP_GAP = 2.0        # between groups of devices
WELL_GAP = 3.0         # NWell to NWell at another potential
TRACK_SPACE = 0.4      # Metal3 track to track, above the wide-metal space
WIDE_NETS = {"out": 1.0, "po": 1.0, "ft": 1.0, "no": 0.6}
# The supplies' pins sit on the row rails, which carry the rows' currents to them. The channel's
# avdd track feeds only the level shifts' drains, and its avss track is the divider's own return,
# joined to the rail at the pin.
RAIL_PINS = {"avss", "avdd"}
RAIL_PIN_X = -1.0         # left end of both rails, where their pins sit
PIN_REACH = 2.0           # a riser that leaves a rail this near its pin carries no row current
QUIET = ["avss", "vcp0", "vcn0"]  # top of the channel, in this order: the 4 MOhm nodes away from out and fb
# internal nets that the benches probe by name, labelled on their tracks
PROBED = {"ha", "hb", "ca", "cb", "da", "db", "sa", "sb", "c3a", "c3b", "x", "y", "vcni", "ibg", "tap"}
SEGMENT_MAX = 40.0     # a long resistor is cut into equal series segments no longer than this
RES_PITCH = 1.4        # resistor columns
DIVIDER_DUMMIES = 1    # dummy units at each end of the divider
CC_FINGER_MAX = 10.0   # finger width in the input array, so that every N+ area is near the tie

# The kit's maximum DC current densities (SG13G2 Process Specification, Maximum Current
# Densities) and the largest current the rails return: force mode, 0.53 mA steady and 0.75 mA
# while the output slews down at the slow corner, rounded up.
RETURN_CURRENT = 1.0       # mA
METAL_MA_PER_UM = {"Metal1": 1.0, "Metal2": 2.0}
STUB_MA = 0.36             # a Metal1 line of 0.16 to 0.36 um
FORCE_DEVICES = ("XMFO", "XMPO")  # the output devices that carry the force-mode current
SHEET_OHM = {"Metal1": 0.110, "Metal2": 0.088}
# The kit's resistor models: sheet resistance (Ohm), head resistance times width (Ohm um) and
# width offset (um), so that a resistor cut into segments keeps its value
RESISTOR_MODELS = {"rhigh": (1360.0, 80.0, -0.04), "rppd": (260.0, 35.0, 0.006)}


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)


def um(text):
    """A SPICE size in um: '20u' is 20.0, '0.5u' is 0.5."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([a-z]*)", text.lower())
    scale = {"": 1e6, "u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}[match[2][:1]]
    return float(match[1]) * scale


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    w: float
    l: float
    ng: int


def read_netlist(path):
    """(ports, {instance: Device}) of the subcircuit CELL."""
    lines, ports, found, inside = [], [], {}, False
    for raw in path.read_text().splitlines():
        body = raw.split(";")[0].rstrip()
        if body.lstrip().startswith("+") and lines:
            lines[-1] += " " + body.lstrip()[1:]
        elif body.strip() and not body.lstrip().startswith("*"):
            lines.append(body)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == CELL
            ports = words[2:] if inside else ports
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            found[words[0].upper()] = Device(words[0].upper(), nodes[:-1], nodes[-1].lower(), um(params["w"]),
                                             um(params["l"]), int(params.get("ng", "1")))
    return ports, found


class Canvas:
    """Shapes in one cell, drawn in local coordinates through a transformation."""

    def __init__(self, layout, cell, trans=db.DTrans()):
        self.layout, self.cell, self.trans = layout, cell, trans

    def moved(self, trans):
        return Canvas(self.layout, self.cell, trans)

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(self.trans * box)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def point(self, x, y):
        return self.trans * db.DPoint(x, y)

    def place(self, pcell, x, y):
        self.cell.insert(db.DCellInstArray(pcell.cell_index(), self.trans * db.DTrans(db.DVector(x, y))))


class Layout:
    def __init__(self, netlist):
        self.ports, self.devices = read_netlist(netlist)
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(CELL)
        self.canvas = Canvas(self.layout, self.top)
        self.pcells = {}
        self.placed = {}  # instance: [(w, l)] of every finger, segment or plate drawn
        self.rails = {}   # net: (width, length) of its rail, Metal1 and Metal2 each
        self.rail_risers = []  # (net, distance from the rail's pin) of risers that leave a rail
        self.stubs = {}   # instance: Metal1 stubs from its stripes to its rail
        self.risers = []  # (x, y, net, side): side "below" reaches its track on Metal2, "above" on Metal4
        # nets that leave the resistor block: those of the other devices, and the ports
        self.outer = set(self.ports) | {net for one in self.devices.values() if one.model not in ("rppd", "rhigh")
                                        for net in one.nodes}

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
            if self.pcells[key] is None:
                raise RuntimeError(f"the kit's library SG13_dev has no PCell {name}")
        return self.pcells[key]

    # floorplan
    def draw(self, nmos, pmos, columns, capacitors):
        """Rows, channel, resistor block and capacitors. pmos: [(well net, groups)], left to right."""
        # NMOS row: actives from y_n up, rail below
        y_n = RAIL_GAP + RAIL_H
        cv_n = self.canvas.moved(db.DTrans(db.DVector(0, y_n)))
        n_right, n_tall = self.draw_row(cv_n, nmos, "avss", "nmosHV", 0.0)
        self.rail(cv_n, RAIL_PIN_X, n_right + 1.0, "avss", "ptap")
        # the divider's own return, from the channel down to the rail at the pin
        point = cv_n.point(RAIL_PIN_X + 0.3, -RAIL_GAP - 0.2)
        self.risers.append((point.x, point.y, "avss", "below"))
        self.rail_risers.append(("avss", point.x - RAIL_PIN_X))
        cv_n.rect("ThickGateOx", -0.6, -0.6, n_right + 0.6, n_tall + 1.0)
        channel0 = y_n + n_tall + 1.6

        # The upper half is drawn in a cell of its own and moved up once the channel is known.
        upper = self.layout.create_cell(CELL + "_upper")
        cv_up, y_p = Canvas(self.layout, upper), 0.0
        lower_risers = len(self.risers)
        # PMOS row, mirrored: local +y (the gate side) points down to the channel
        cv_p = cv_up.moved(db.DTrans(db.DTrans.M0, db.DVector(0, y_p)))
        x, p_tall, wells = 0.0, 0.0, []
        for net, groups in pmos:
            right, tall = self.draw_row(cv_p, groups, "avdd", "pmosHV", x)
            p_tall = max(p_tall, tall)
            wells.append((net, x, right))
            x = right + WELL_GAP + 1.6
        p_right = wells[-1][2]
        for net, x1, x2 in wells:
            if net == "avdd":
                cv_p.rect("NWell", x1 - 0.8, -RAIL_GAP - RAIL_H, x2 + 0.8, p_tall + 1.0)
                self.tie(cv_p, x1 - 0.3, x2 + 0.3, -RAIL_GAP - RAIL_H / 2, "ntap")
            else:
                cv_p.rect("NWell", x1 - 0.8, -0.8, x2 + 0.8, p_tall + 1.0)
        cv_p.rect("ThickGateOx", -0.8, -0.8, p_right + 0.8, p_tall + 1.0)
        self.rail(cv_p, RAIL_PIN_X, p_right + 1.0, "avdd", None)
        p_bottom = y_p - p_tall - 1.6
        # resistor block and capacitors right of the PMOS row, beside the output branch
        cv_r = cv_up.moved(db.DTrans(db.DVector(0, p_bottom + 2.6)))
        x = self.draw_resistors(cv_r, columns, p_right + 4.0) + 4.0
        cv_c = cv_up.moved(db.DTrans(db.DVector(0, p_bottom + 6.2)))
        for name in capacitors:
            x = self.draw_capacitor(cv_c, name, x) + 3.0

        # channel: one track per net, from the bottom up in the order of each net's leftmost terminal
        nets = {}
        for rx, _, net, _ in self.risers:
            nets.setdefault(net, []).append(rx)
        y, tracks = channel0, {}
        order = sorted(nets, key=lambda net: (net in QUIET, QUIET.index(net) if net in QUIET else min(nets[net]), net))
        for net in order:
            width = WIDE_NETS.get(net, 0.3)
            tracks[net] = (y + width / 2, width)
            y += width + TRACK_SPACE
        shift = y + 0.6 - (p_bottom - 0.2)
        self.top.insert(db.DCellInstArray(upper.cell_index(), db.DTrans(db.DVector(0, shift)))).flatten(1)
        self.layout.delete_cell(upper.cell_index())
        self.risers[lower_risers:] = [(rx, ry + shift, net, side) for rx, ry, net, side in self.risers[lower_risers:]]
        self.draw_channel(tracks)

    def draw_channel(self, tracks):
        """Each riser down or up to its net's track; port tracks run to the left edge, with a pin and a label."""
        cv, left = self.canvas, -1.0
        for rx, ry, net, side in self.risers:
            ty = tracks[net][0]
            if side == "below":
                cv.rect("Metal2", rx - 0.1, ry - 0.145, rx + 0.1, ty + 0.145)
                cv.square("Via2", rx, ty, 0.19)
            else:
                cv.rect("Metal4", rx - 0.1, ty - 0.145, rx + 0.1, ry + 0.145)
                cv.square("Via3", rx, ty, 0.19)
        for net, (ty, width) in tracks.items():
            xs = [rx for rx, _, other, _ in self.risers if other == net]
            pinned = net in self.ports and net not in RAIL_PINS
            cv.rect("Metal3", left if pinned else min(xs) - 0.3, ty - width / 2, max(xs) + 0.3, ty + width / 2)
            if pinned:
                pin = db.DBox(left, ty - width / 2, left + 0.5, ty + width / 2)
                self.top.shapes(self.layout.layer(LAYERS["Metal3"][0], PIN)).insert(pin)
                self.label(self.top, "Metal3", net, left + 0.25, ty)
            elif net in PROBED:
                self.label(self.top, "Metal3", net, min(xs), ty)

    # vias
    def stack(self, cv, x, y, top):
        """Vias from Metal1 at (x, y) up to the riser's metal, Metal2 or Metal4, with pads between."""
        cv.rect("Metal1", x - 0.15, y - 0.18, x + 0.15, y + 0.18)
        cv.square("Via1", x, y, 0.19)
        for metal, via in (("Metal2", "Via2"), ("Metal3", "Via3"))[: top - 2]:
            cv.rect(metal, x - 0.15, y - 0.25, x + 0.15, y + 0.25)
            cv.square(via, x, y, 0.19)

    def spot(self, cv, x, y, net, side):
        """A terminal at (x, y) on Metal1, taken up to its riser."""
        self.stack(cv, x, y, 2 if side == "below" else 4)
        point = cv.point(x, y)
        self.risers.append((point.x, point.y, net, side))

    # transistor rows
    def fingers(self, name, split=1):
        """One finger of the device per entry; the device's ng fingers, each cut in split."""
        one = self.devices[name]
        count = one.ng * split
        drain, gate, source = one.nodes[:3]
        return [Finger(name, gate, source, drain, snap(one.w / count), one.l)] * count

    def draw_row(self, cv, groups, rail, kind, x):
        """Draw groups of fingers from x on; return the right edge and the tallest finger."""
        tallest = 0
        for group in groups:
            if isinstance(group, Special):
                x = group.draw(self, cv, x) + GROUP_GAP
                continue
            for run in runs(orient(group)):
                x = self.draw_run(cv, run, rail, kind, x) + PCELL_GAP
                tallest = max(tallest, run[0].wf)
            x += GROUP_GAP - PCELL_GAP
        return x - GROUP_GAP, tallest

    def draw_run(self, cv, run, rail, kind, x0):
        """One PCell of fingers that share their stripes; return its right edge."""
        wf, l, count = run[0].wf, run[0].l, len(run)
        pitch = snap(l + STRIPE)
        for finger in run:
            self.placed.setdefault(finger.name, []).append((wf, l))
        cv.place(self.pcell(kind, w=f"{snap(wf * count):g}u", l=f"{l:g}u", ng=str(count)), x0, 0)
        side = "below" if kind == "nmosHV" else "above"
        stripes = [run[0].left] + [finger.right for finger in run]
        for i, net in enumerate(stripes):
            xs = x0 + i * pitch
            if net == rail:
                cv.rect("Metal1", xs, -RAIL_GAP, xs + 0.3, 0.3)
                for name in {finger.name for finger in run[max(0, i - 1):i + 1]}:
                    self.stubs[name] = self.stubs.get(name, 0) + 1
            else:
                self.spot(cv, xs + 0.15, wf - 0.35, net, side)
        right = x0 + count * pitch + 0.3
        gates = []
        for i, finger in enumerate(run):
            if gates and gates[-1][2] == finger.gate:
                gates[-1][1] = i
            else:
                gates.append([i, i, finger.gate])
        for first, last, gate in gates:
            gx0, gx1 = x0 + first * pitch + 0.34, x0 + last * pitch + 0.34 + l
            if gate == rail:  # dummies: gate contacted on the rail side
                cv.rect("GatPoly", gx0, -0.75, gx1, 0)
                for i in range(first, last + 1):
                    xc = x0 + i * pitch + 0.34 + l / 2
                    cv.square("Cont", xc, -0.5, 0.16)
                    cv.rect("Metal1", xc - 0.15, -RAIL_GAP, xc + 0.15, -0.32)
                continue
            if l >= CENTRE_GATE_L:
                middle = (first + last) // 2
                xg = x0 + middle * pitch + 0.34 + l / 2
            else:
                assert len(gates) == 1, f"{run[0].name}: gates of length {l} share no PCell"
                xg = right + 0.6
                right = xg + 0.2
            for i in range(first, last + 1):
                cv.rect("GatPoly", x0 + i * pitch + 0.34, wf, x0 + i * pitch + 0.34 + l, wf + 0.7)
            cv.rect("GatPoly", gx0, wf + 0.3, max(gx1, xg + 0.2), wf + 0.7)
            cv.square("Cont", xg, wf + 0.5, 0.16)
            self.spot(cv, xg, wf + 0.5, gate, side)
        return right

    def tie(self, cv, x1, x2, y, kind):
        """A substrate (ptap) or well (ntap) tie along a rail, contacted every 0.5 um."""
        cv.rect("Activ", x1, y - 0.3, x2, y + 0.3)
        if kind == "ptap":
            cv.rect("pSD", x1 - 0.15, y - 0.45, x2 + 0.15, y + 0.45)
        for i in range(int((x2 - x1 - 0.56) / 0.5) + 1):
            cv.square("Cont", x1 + 0.28 + i * 0.5, y, 0.16)

    def rail(self, cv, x1, x2, net, kind):
        """Metal1 and Metal2 strap beside a row (local y below -RAIL_GAP) over its tie."""
        top, bottom = -RAIL_GAP, -RAIL_GAP - RAIL_H
        cv.rect("Metal1", x1, bottom, x2, top)
        cv.rect("Metal2", x1, bottom, x2, top)
        for row in (bottom + 0.5, top - 0.5):
            for i in range(int((x2 - x1 - 0.6) / 0.6) + 1):
                cv.square("Via1", x1 + 0.4 + i * 0.6, row, 0.19)
        if kind:
            self.tie(cv, x1 + 0.3, x2 - 0.3, (top + bottom) / 2, kind)
        middle = cv.point((x1 + x2) / 2, (top + bottom) / 2)
        self.label(cv.cell, "Metal2", net, middle.x, middle.y)
        if net in RAIL_PINS:
            pin = cv.trans * db.DBox(x1, bottom, x1 + 0.5, top)
            cv.cell.shapes(self.layout.layer(LAYERS["Metal2"][0], PIN)).insert(pin)
            centre = cv.point(x1 + 0.25, (top + bottom) / 2)
            self.label(cv.cell, "Metal2", net, centre.x, centre.y)
        self.rails[net] = (RAIL_H, x2 - x1)

    def label(self, cell, metal, net, x, y):
        cell.shapes(self.layout.layer(LAYERS[metal][0], LABEL)).insert(db.DText(net, x, y))

    # resistors and capacitors
    def draw_resistors(self, cv, columns, x0):
        """Columns of resistor units, terminals toward the channel (local y < 0), avss on a strap above.

        columns: [(model, w, l, near net, far net, level, instance)], level being the bar level of a
        chain's inner nets. Inner nets are those found at exactly two terminals of one side."""
        xs = []
        x = x0
        for i, column in enumerate(columns):
            if i and columns[i - 1][0] != column[0]:
                x += GROUP_GAP
            xs.append(x)
            x += RES_PITCH
        longest = max(column[2] for column in columns)
        near_levels, far_levels = (-1.3, -2.1), (longest + 1.0, longest + 1.8)
        strap = (longest + 2.6, longest + 3.6)
        terminals = {}
        for x, (model, w, l, near, far, level, name) in zip(xs, columns):
            cv.place(self.pcell(model, w=f"{w:g}u", l=f"{l:g}u"), x, 0)
            self.placed.setdefault(name, []).append((w, l))
            xc = x + w / 2
            if near == far == "avss":  # dummy: shorted by Metal1 from end to end, and tied to avss
                cv.rect("Metal1", x + 0.02, -0.43, x + w - 0.02, strap[0] + 0.1)
                continue
            for side, net, y in (("near", near, -0.28), ("far", far, l + 0.28)):
                terminals.setdefault((side, net), []).append((xc, y, level))
        right = xs[-1] + RES_PITCH + 0.5
        for (side, net), places in terminals.items():
            if side == "far" and net == "avss":
                for xc, y, _ in places:
                    cv.rect("Metal1", xc - 0.15, y - 0.1, xc + 0.15, strap[0] + 0.1)
            elif len(places) == 2 and net not in self.outer:
                (xa, ya, level), (xb, yb, _) = places
                bar_y = (near_levels if side == "near" else far_levels)[level]
                if side == "near":
                    for xc, y, _ in places:
                        cv.square("Via1", xc, y, 0.19)
                        cv.rect("Metal2", xc - 0.1, bar_y - 0.145, xc + 0.1, y + 0.145)
                        cv.square("Via2", xc, bar_y, 0.19)
                    cv.rect("Metal3", min(xa, xb) - 0.15, bar_y - 0.15, max(xa, xb) + 0.15, bar_y + 0.15)
                else:
                    for xc, y, _ in places:
                        cv.rect("Metal1", xc - 0.15, y - 0.1, xc + 0.15, bar_y + 0.18)
                        cv.square("Via1", xc, bar_y, 0.19)
                    cv.rect("Metal2", min(xa, xb) - 0.15, bar_y - 0.15, max(xa, xb) + 0.15, bar_y + 0.15)
            else:
                assert side == "near", f"{net} ends on the far side of the resistor block"
                for xc, y, _ in places:
                    self.spot(cv, xc, y, net, "above")
        # the avss strap, and its spine down to the channel
        cv.rect("Metal1", x0 - 0.3, strap[0], right + 0.6, strap[1])
        self.stack(cv, right, (strap[0] + strap[1]) / 2, 4)
        point = cv.point(right, (strap[0] + strap[1]) / 2)
        self.risers.append((point.x, point.y, "avss", "above"))
        return right + 0.6

    def draw_capacitor(self, cv, name, x0):
        """A MIM capacitor above the channel, both plates taken down to Metal4 risers; return its right edge."""
        one = self.devices[name]
        top_net, bottom_net = one.nodes[:2]
        w, l = one.w, one.l
        cv.place(self.pcell("cmim", w=f"{w:g}u", l=f"{l:g}u"), x0, 0)
        self.placed.setdefault(name, []).append((w, l))
        # bottom plate: a Metal5 tab below the plate
        xb = x0 + 0.75 * w
        cv.rect("Metal5", xb - 0.6, -2.6, xb + 0.6, -0.5)
        for dy in (-2.1, -1.5):
            cv.square("Via4", xb, dy, 0.19)
        cv.rect("Metal4", xb - 0.25, -2.4, xb + 0.25, -1.2)
        point = cv.point(xb, -2.1)
        self.risers.append((point.x, point.y, bottom_net, "above"))
        # top plate: a TopMetal1 tab out of the plate onto a Metal5 island
        xt = x0 + 0.25 * w
        cv.rect("TopMetal1", xt - 0.9, -4.4, xt + 0.9, 1.5)
        cv.rect("Metal5", xt - 0.9, -5.6, xt + 0.9, -1.8)
        cv.square("TopVia1", xt, -2.6, 0.42)
        cv.square("Via4", xt, -5.0, 0.19)
        cv.rect("Metal4", xt - 0.25, -5.3, xt + 0.25, -4.5)
        point = cv.point(xt, -5.0)
        self.risers.append((point.x, point.y, top_net, "above"))
        return x0 + w + 0.6


@dataclass(frozen=True)
class Finger:
    name: str
    gate: str
    source: str
    drain: str
    wf: float
    l: float


@dataclass
class Oriented:
    name: str
    gate: str
    left: str
    right: str
    wf: float
    l: float


def dummy(like, net):
    return Finger("dummy", net, net, net, like.wf, like.l)


def orient(fingers):
    """Turn each finger so that it shares a stripe with the one before it where their nets allow."""
    found = []
    for i, finger in enumerate(fingers):
        pair = (finger.source, finger.drain)
        before = found[-1].right if found else None
        after = fingers[i + 1] if i + 1 < len(fingers) else None
        if before in pair:
            left = before
        elif after and finger.drain in (after.source, after.drain):
            left = finger.source
        elif after and finger.source in (after.source, after.drain):
            left = finger.drain
        else:
            left = finger.source
        right = pair[1] if left == pair[0] else pair[0]
        found.append(Oriented(finger.name, finger.gate, left, right, finger.wf, finger.l))
    return found


def runs(fingers):
    """Split oriented fingers into PCells: equal size, shared stripes, one gate where gates are short."""
    found = []
    for finger in fingers:
        last = found[-1][-1] if found else None
        if (last and (last.wf, last.l) == (finger.wf, finger.l) and last.right == finger.left
                and (finger.l >= CENTRE_GATE_L or last.gate == finger.gate)):
            found[-1].append(finger)
        else:
            found.append([finger])
    return found


def interleave(main, middle):
    """Half of main's fingers, then the others, then the other half: a mirror interdigitated about its centre."""
    half = len(main) // 2
    return main[:half] + middle + main[half:]


class Special:
    """A part of a row that is not a list of fingers."""


class RailRiser(Special):
    """A riser from a PMOS row's rail to the channel, for a net that NMOS terminals take there too."""

    def __init__(self, net):
        self.net = net

    def draw(self, layout, cv, x):
        layout.spot(cv, x + 0.3, -RAIL_GAP - RAIL_H / 2, self.net, "above")
        layout.rail_risers.append((self.net, x + 0.3 - RAIL_PIN_X))
        return x + 0.6


class WellTie(Special):
    """A well tie beside a group, on its own net (a well that is not at avdd)."""

    def __init__(self, net, height):
        self.net, self.height = net, height

    def draw(self, layout, cv, x):
        x -= GROUP_GAP - 1.0
        cv.rect("Activ", x, 0, x + 0.6, self.height)
        cv.rect("Metal1", x + 0.1, 0, x + 0.5, self.height)
        for i in range(int((self.height - 0.56) / 0.5) + 1):
            cv.square("Cont", x + 0.3, 0.28 + i * 0.5, 0.16)
        layout.spot(cv, x + 0.3, self.height - 0.35, self.net, "above")
        return x + 0.6


def build(netlist):
    lay = Layout(netlist)
    dev, f = lay.devices, lay.fingers
    for name in ("XMFA", "XMFB"):
        assert dev[name].nodes[3] == "ft", f"{name}'s body is not ft, the net of its well"

    # input array: units A = (XM1A, XM3B) sharing sa and B = (XM1B, XM3A) sharing sb, in ABBA order,
    # fingers cut to CC_FINGER_MAX, dummies at both ends
    sizes = {(dev[name].w, dev[name].l, dev[name].ng) for name in ("XM1A", "XM1B", "XM3A", "XM3B")}
    assert len(sizes) == 1, "the input array's four devices differ in size"
    split = max(1, math.ceil(dev["XM1A"].w / dev["XM1A"].ng / CC_FINGER_MAX))
    m1a, m1b, m3a, m3b = (f(name, split) for name in ("XM1A", "XM1B", "XM3A", "XM3B"))
    # Each unit is a PCell of its own, so that every device has one finger at a diffusion edge and
    # one at the shared source, and all units see the same gap to their neighbours.
    cc = []
    for j in range(2 * len(m1a)):
        unit = [m1a[0], m3b[0]] if j % 4 in (0, 3) else [m1b[0], m3a[0]]
        cc.append(unit[::-1] if j % 2 else unit)
    no, fo, fd = f("XMNO"), f("XMFO"), f("XMFD")
    nmos = [
        f("XMNB") + f("XMNP") + f("XMNN"), ends(f("XMLSA") + f("XMLSB"), "avss"), f("XMDN"), f("XMDC1"), f("XMDC2"),
        f("XMDUA") + f("XMCU"), f("XMDUB") + f("XMFIN"), f("XMHUA") + f("XMHUB"),
        # the followers' cascodes and level shifts mirrored about the input array, so that both
        # halves see the same neighbours
        [dummy(f("XMLA")[0], "avss")] + f("XMLA") + f("XMC1A") + f("XMC3B"),
        [dummy(cc[0][0], "avss")], *cc, [dummy(cc[-1][-1], "avss")],
        f("XMC3A") + f("XMC1B") + f("XMLB") + [dummy(f("XMLB")[0], "avss")],
        # XM2A and XM2B in XMNO's diffusion, at its unit width
        ends(interleave(no, f("XM2A") + f("XM2B")), "avss"),
        f("XMCNO"),
        ends(interleave(fo, f("XMFDA")), "avss"),
        ends(interleave(fd, f("XMFM")), "avss"),
    ]
    fa, fb = f("XMFA"), f("XMFB")
    force_pair = [finger for i in range(len(fa)) for finger in ((fa[i], fb[i]) if i % 2 == 0 else (fb[i], fa[i]))]
    po = f("XMPO")
    pmos = [
        ("avdd", [RailRiser("avdd"), f("XMDP"), f("XMPN"), f("XMIA") + f("XMPB"), f("XMPC") + f("XMIB"),
                  f("XMIU") + f("XMIS") + f("XMFS") + f("XMFU") + f("XMFIP"), f("XMFT")]),
        ("ft", [ends(force_pair, "ft"), WellTie("ft", fa[0].wf)]),
        ("avdd", [ends(interleave(po, f("XMPX") + f("XMPY")), "avdd"), f("XMCPO")]),
    ]

    # resistor block: the divider's equal units interleaved, with dummies; R_large in equal
    # segments
    up = chain(dev, [name for name in dev if name.startswith("XRUP")], "fb")
    low = chain(dev, [name for name in dev if name.startswith("XRLO")], "tap")
    count = len(up) + len(low)
    up_at = {round((k + 0.5) * count / len(up) - 0.5) for k in range(len(up))}
    unit = dev[up[0][0]]
    spare = [(unit.model, unit.w, unit.l, "avss", "avss", 0, "dummy")] * DIVIDER_DUMMIES
    columns, ups, lows = list(spare), iter(enumerate(up)), iter(enumerate(low))
    for position in range(count):
        # a unit enters on the side where the one before it in its chain left: even ones enter near
        i, (name, entry, exit_) = next(ups) if position in up_at else next(lows)
        near, far = (entry, exit_) if i % 2 == 0 else (exit_, entry)
        columns.append((dev[name].model, dev[name].w, dev[name].l, near, far, 1 if position in up_at else 0, name))
    columns += spare
    for name in ("XRLP", "XRLN"):
        columns += segments(dev[name])

    lay.draw(nmos, pmos, columns, [name for name in dev if dev[name].model == "cap_cmim"])
    return lay


def resistance(model, w, l):
    sheet, head, offset = RESISTOR_MODELS[model]
    return sheet * l / (w + offset) + 2 * head / w


def placement_faults(lay):
    """Every netlist device drawn exactly once at its size: fingers add up to W, segments to R."""
    faults = [f"{name} is drawn but not in the netlist" for name in lay.placed
              if name != "dummy" and name not in lay.devices]
    for name, one in lay.devices.items():
        parts = lay.placed.get(name, [])
        if not parts:
            faults.append(f"{name} is not drawn")
        elif one.model in RESISTOR_MODELS:
            drawn = sum(resistance(one.model, w, l) for w, l in parts)
            if abs(drawn / resistance(one.model, one.w, one.l) - 1) > 2e-4:
                faults.append(f"{name} is drawn at {drawn:.6g} Ohm")
        elif one.model == "cap_cmim":
            if parts != [(one.w, one.l)]:
                faults.append(f"{name} is drawn as {parts}")
        elif abs(sum(w for w, _ in parts) - one.w) > 1e-3 or {l for _, l in parts} != {one.l}:
            faults.append(f"{name} is drawn as {len(parts)} fingers of {sorted(set(parts))}")
    return faults


def ends(fingers, net):
    """A dummy finger at each end, all of whose terminals are on net."""
    return [dummy(fingers[0], net)] + fingers + [dummy(fingers[-1], net)]


def chain(dev, names, start):
    """Resistors in series from start: [(name, entry net, exit net)]."""
    left, found, net = set(names), [], start
    while left:
        name = next(n for n in sorted(left) if net in dev[n].nodes[:2])
        a, b = dev[name].nodes[:2]
        found.append((name, net, b if a == net else a))
        net = found[-1][2]
        left.discard(name)
    return found


def segments(one):
    """A long resistor as equal series segments: both ends near, or the avss end far."""
    count = math.ceil(one.l / SEGMENT_MAX)
    a, b = one.nodes[:2]
    if "avss" in (a, b):
        count += 1 - count % 2
        a, b = (b, a) if a == "avss" else (a, b)
    else:
        count += count % 2
    nets = [a] + [f"{one.name.lower()}_{i}" for i in range(1, count)] + [b]
    length = snap(segment_length(one, count))
    return [(one.model, one.w, length, *((nets[i], nets[i + 1]) if i % 2 == 0 else (nets[i + 1], nets[i])), 0,
             one.name) for i in range(count)]


def segment_length(one, count):
    """Length of each of count segments whose heads and bodies add up to the resistor's value.

    Every segment brings two heads, so the bodies are shortened by the count - 1 extra pairs."""
    sheet, head, offset = RESISTOR_MODELS[one.model]
    heads = 2 * head / one.w * (count - 1)
    return (one.l - heads * (one.w + offset) / sheet) / count


def load_kit():
    sys.path.append(str(KIT / "python"))
    sys.path.append(str(KIT / "python" / "pycell4klayout-api" / "source" / "python"))
    # The PCell library writes and deletes fixed file names in the temporary folder, so two
    # scripts that load it at once break each other. Each load gets a folder of its own.
    tempfile.tempdir = tempfile.mkdtemp(prefix="ref_buffer_kit_")
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        shutil.rmtree(tempfile.tempdir, ignore_errors=True)
        tempfile.tempdir = None


def return_faults(lay):
    """Rails and their pins rated for the largest current, which no other riser carries."""
    faults = []
    for net in RAIL_PINS:
        if net not in lay.rails:
            faults.append(f"{net} has no rail with a pin")
            continue
        width, _ = lay.rails[net]
        rating = width * sum(METAL_MA_PER_UM.values())
        if rating < RETURN_CURRENT:
            faults.append(f"{net} rail rated {rating:.2f} mA, under {RETURN_CURRENT} mA")
    for net, distance in lay.rail_risers:
        if abs(distance) > PIN_REACH:
            faults.append(f"a riser leaves the {net} rail {distance:.1f} um from its pin")
    for name in FORCE_DEVICES:
        stubs = lay.stubs.get(name, 0)
        if not stubs or RETURN_CURRENT / stubs > STUB_MA:
            faults.append(f"{name} reaches its rail through {stubs} stubs, under {RETURN_CURRENT} mA")
    return faults


def return_report(lay):
    lines = []
    for net, (width, length) in sorted(lay.rails.items()):
        ohm_per_um = 1 / sum(width / sheet for sheet in SHEET_OHM.values())
        lines.append(f"{net} rail: {width:g} um of Metal1 and Metal2, rated "
                     f"{width * sum(METAL_MA_PER_UM.values()):.1f} mA, {length:.1f} um, "
                     f"{ohm_per_um * length * RETURN_CURRENT:.2f} mV end to pin at {RETURN_CURRENT:g} mA")
    for name in FORCE_DEVICES:
        lines.append(f"{name}: {lay.stubs.get(name, 0)} stubs to its rail")
    return lines


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: ref_buffer.py OUT.gds | --check")
    load_kit()
    lay = build(ROOT / "ip" / f"{CELL}.spice")
    if argv[1] == "--check":
        faults = placement_faults(lay) + return_faults(lay)
        for line in faults:
            print(f"FAIL {line}")
        for line in return_report(lay):
            print(line)
        sys.exit(1 if faults else 0)
    out = Path(argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    lay.layout.write(str(out))
    print(f"{out}: {CELL}, {lay.top.dbbox().width():.1f} x {lay.top.dbbox().height():.1f} um")


if __name__ == "__main__":
    main(sys.argv)
