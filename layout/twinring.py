"""Twin ring layout"""

import os
import sys
from pathlib import Path

KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KLAYOUT), str(KLAYOUT / "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

OUTPUT = Path("build/layout/twinring.gds")

# Device sizes from the schematic: (total width, length, fingers)
HEADER = (80.0, 0.26, 40)
STAGE_N = (1.0, 0.26, 2)
STAGE_P = (3.0, 0.26, 2)
NAND_PI = (3.0, 0.26, 2)
NAND_PE = (0.5, 0.26, 1)
NAND_NI = (2.0, 0.26, 2)
NAND_NE = (2.0, 0.26, 2)
DECAP_SIDE = 30.0

# Load cells of one delay stage: (gate net, capacitor side, switch width, switch length)
LOADS = ([(f"fine_on{k}", 1.6, 0.3, 0.13) for k in range(3)]
         + [(f"coarse_on{k}", 3.25, 1.2, 0.13) for k in range(7)]
         + [("vctrl", 2.28, 4.0, 1.0), ("vctrl", 1.6, 0.5, 0.5), ("vctrl", 1.6, 0.5, 1.0), ("vctrl", 1.7, 0.2, 0.13)])

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIAS = ["v1", "v2", "v3", "v4", "tv1"]

# Capacitor gap inside a cell, gap between rows, and top-plate track width
MIM_GAP = 1.7
ROW_GAP = 1.7
TM1_WIDTH = 1.64
TM1_SPACE = 1.64


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("twinring")
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.cells = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pad(self, layer, x, y, width, height=None):
        height = width if height is None else height
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, name, x, y):
        number, _ = LAYERS[layer]
        pin = self.layout.layer(number, 2)
        self.top.shapes(pin).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
        self.top.shapes(pin).insert(pya.DText(name, pya.DTrans(x, y)))
        self.top.shapes(self.layout.layer(number, 25)).insert(pya.DText(name, pya.DTrans(x, y)))

    def pcell(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(kind, "SG13_dev", params)
        return self.cells[key]

    def place(self, cell, trans):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def shapes_of(self, cell, trans, layer):
        found = []
        for item in cell.begin_shapes_rec(self.index[layer]):
            shape = item.shape()
            if shape.is_box() or shape.is_polygon():
                found.append(shape.dbbox().transformed(trans * pya.DCplxTrans(item.dtrans())))
        return found

    def stack(self, x, y, low, high):
        """Via stack from metal low to metal high at one point."""
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last + 1):
            metal = METALS[level]
            if metal == "tm1":
                self.pad(metal, x, y, 1.64)
            elif metal == "m5" and level > first and METALS[level - 1] == "m4" and last == level + 1:
                self.pad(metal, x, y, 0.62)
            elif metal == "m5" and last > level:
                self.pad(metal, x, y, 0.62)
            elif metal == "m1":
                self.pad(metal, x, y, 0.29, 0.39)
            else:
                self.pad(metal, x, y, 0.41)
            if level < last:
                via = VIAS[level]
                self.pad(via, x, y, 0.42 if via == "tv1" else 0.19)

    def contacts(self, x1, y1, x2, y2):
        """Row of contacts centred in a box, along its longer side."""
        horizontal = (x2 - x1) >= (y2 - y1)
        length = (x2 - x1) if horizontal else (y2 - y1)
        count = max(1, int((length - 0.16) // 0.36) + 1)
        start = ((x1 if horizontal else y1) + (x2 if horizontal else y2)) / 2 - (count - 1) * 0.18
        for k in range(count):
            if horizontal:
                self.pad("cont", start + 0.36 * k, (y1 + y2) / 2, 0.16)
            else:
                self.pad("cont", (x1 + x2) / 2, start + 0.36 * k, 0.16)

    def ptap(self, x1, y1, x2, y2, contacts=True):
        self.box("activ", x1, y1, x2, y2)
        self.box("psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        if contacts:
            self.contacts(x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07)
        self.box("m1", x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)

    def ntap(self, x1, y1, x2, y2):
        self.box("activ", x1, y1, x2, y2)
        self.contacts(x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07)
        self.box("m1", x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)

    def poly_contact(self, x, y):
        self.pad("poly", x, y, 0.34)
        self.pad("cont", x, y, 0.16)
        self.pad("m1", x, y, 0.30)

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


class Mos:
    """One placed transistor with its diffusion strips and gate fingers, in top-cell coordinates."""

    def __init__(self, drawing, kind, size, x, y, rotation=0):
        width, length, fingers = size
        params = dict(w=f"{width:g}u", l=f"{length:g}u", ng=fingers)
        cell = drawing.pcell(kind, **params)
        bbox = self._merge(drawing.shapes_of(cell, pya.DCplxTrans(), "activ"))

        # Move the active area's lower left onto (x, y) after rotation
        rotate = pya.DCplxTrans(1, rotation, False, 0, 0)
        turned = bbox.transformed(rotate)
        self.trans = pya.DCplxTrans(1, 0, False, x - turned.left, y - turned.bottom) * rotate
        drawing.place(cell, self.trans)
        self.activ = bbox.transformed(self.trans)
        self.strips = self._unique(drawing.shapes_of(cell, self.trans, "m1"))
        self.gates = self._unique(drawing.shapes_of(cell, self.trans, "poly"))
        vertical = rotation % 180 == 0
        key = (lambda box: box.center().x) if vertical else (lambda box: box.center().y)
        self.strips.sort(key=key)
        self.gates.sort(key=key)

    @staticmethod
    def _merge(boxes):
        total = pya.DBox()
        for box in boxes:
            total += box
        return total

    @staticmethod
    def _unique(boxes):
        seen = {}
        for box in boxes:
            seen[(round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3))] = box
        return list(seen.values())

    def even(self):
        return self.strips[0::2]

    def odd(self):
        return self.strips[1::2]


def strip_via(drawing, strip, y):
    """Via from a diffusion strip up to Metal2 at height y."""
    x = strip.center().x
    drawing.pad("m1", x, y, 0.29, 0.39)
    drawing.pad("v1", x, y, 0.19)
    drawing.pad("m2", x, y, 0.41, 0.29)


def join_gates(drawing, devices, y, contact_x):
    """Poly bar at height y through every finger of the devices, with a contact at contact_x."""
    fingers = [gate for device in devices for gate in device.gates]
    for gate in fingers:
        drawing.box("poly", gate.left, gate.center().y, gate.right, y)
    left = min([gate.left for gate in fingers] + [contact_x])
    right = max([gate.right for gate in fingers] + [contact_x])
    drawing.box("poly", left, y - 0.15, right, y + 0.15)
    drawing.poly_contact(contact_x, y)
    drawing.pad("v1", contact_x, y, 0.19)
    drawing.pad("m2", contact_x, y, 0.41)


def to_rail(drawing, strips, y):
    """Extend diffusion strips in Metal1 to a rail at height y."""
    for strip in strips:
        drawing.box("m1", strip.left, strip.center().y, strip.right, y)


class Row:
    """Heights shared by every transistor of the ring."""

    def __init__(self, bottom):
        self.tap_n = (bottom, bottom + 0.4)
        self.n = bottom + 1.0
        self.gap_mid = self.n + max(STAGE_N[0] / STAGE_N[2], NAND_NI[0] / NAND_NI[2]) + 0.5
        self.p = self.gap_mid + 0.5
        top = self.p + max(STAGE_P[0] / STAGE_P[2], NAND_PI[0] / NAND_PI[2], NAND_PE[0] / NAND_PE[2])
        self.tap_p = (top + 0.6, top + 1.0)
        self.well = (self.gap_mid + 0.19, self.tap_p[1] + 0.4)


def draw_stage(drawing, row, x, nets):
    """Inverter of one delay stage: nets maps in and out to the x where their verticals drop."""
    nmos = Mos(drawing, "nmos", STAGE_N, x, row.n)
    pmos = Mos(drawing, "pmos", STAGE_P, x, row.p)
    to_rail(drawing, nmos.even(), sum(row.tap_n) / 2)
    to_rail(drawing, pmos.even(), sum(row.tap_p) / 2)

    # Drains joined on Metal2
    y_n, y_p = nmos.activ.center().y, pmos.activ.center().y
    for strip in nmos.odd():
        strip_via(drawing, strip, y_n)
    for strip in pmos.odd():
        strip_via(drawing, strip, y_p)
    out_x = nmos.odd()[0].center().x
    drawing.box("m2", min(s.left for s in nmos.odd()) - 0.06, y_n - 0.1, max(s.right for s in nmos.odd()) + 0.06, y_n + 0.1)
    drawing.box("m2", min(s.left for s in pmos.odd()) - 0.06, y_p - 0.1, max(s.right for s in pmos.odd()) + 0.06, y_p + 0.1)
    drawing.box("m2", out_x - 0.1, y_n, out_x + 0.1, y_p)

    in_x = nmos.activ.left - 0.45
    join_gates(drawing, [nmos, pmos], row.gap_mid, in_x)
    return {"in": (in_x, row.gap_mid), "out": (out_x, y_n)}


def draw_nand(drawing, row, x):
    """Merging NAND half: in and en pairs side by side, with the NMOS stack joined on Metal2."""
    inner = Mos(drawing, "nmos", NAND_NI, x, row.n)
    lower = Mos(drawing, "nmos", NAND_NE, inner.activ.right + 0.62, row.n)
    pull = Mos(drawing, "pmos", NAND_PI, x, row.p)
    enable = Mos(drawing, "pmos", NAND_PE, lower.activ.left, row.p)
    to_rail(drawing, lower.even(), sum(row.tap_n) / 2)
    to_rail(drawing, pull.even() + enable.even(), sum(row.tap_p) / 2)
    drawing.box("psd", pull.activ.left - 0.18, row.p - 0.3, enable.activ.right + 0.18, pull.activ.top + 0.3)

    # Stack node low on the NMOS pair, output high
    y_stack = inner.activ.bottom + 0.2
    y_out = inner.activ.top - 0.2
    for strip in inner.even():
        strip_via(drawing, strip, y_stack)
    for strip in lower.odd():
        strip_via(drawing, strip, y_stack)
    drawing.box("m2", inner.even()[0].left - 0.06, y_stack - 0.1, lower.odd()[-1].right + 0.06, y_stack + 0.1)
    for strip in inner.odd():
        strip_via(drawing, strip, y_out)

    # Output on Metal2 from the NMOS drain up to both PMOS drains
    y_p = pull.activ.bottom + 0.25
    for strip in pull.odd() + enable.odd():
        strip_via(drawing, strip, y_p)
    out_x = inner.odd()[0].center().x
    drawing.box("m2", out_x - 0.1, y_out, out_x + 0.1, y_p)
    drawing.box("m2", out_x - 0.1, y_p - 0.1, (pull.odd() + enable.odd())[-1].right + 0.06, y_p + 0.1)

    in_x = inner.activ.left - 0.45
    en_x = lower.activ.right + 0.45
    join_gates(drawing, [inner, pull], row.gap_mid, in_x)
    join_gates(drawing, [lower, enable], row.gap_mid, en_x)
    return {"in": (in_x, row.gap_mid), "en": (en_x, row.gap_mid), "out": (out_x, y_out)}


class Bank:
    """Load cells of both delay stages, one column each, rows running down from y = 0."""

    def __init__(self, drawing, centers):
        self.drawing = drawing
        self.centers = centers
        widest = max(side for _, side, _, _ in LOADS)
        self.half = MIM_GAP / 2 + widest + 0.7
        self.bands = []
        self.bottom = 0.0
        self.mim = drawing.pcell("cmim", w="1.6u", l="1.6u")
        self.draw_rows()

    def trunk(self, center, side):
        """x range of the top-plate track of ring A (side -1) or B (side +1) in a column."""
        inner = center + side * self.half
        return (inner - TM1_WIDTH, inner) if side < 0 else (inner, inner + TM1_WIDTH)

    def draw_rows(self):
        y = 0.0
        for net, side, width, length in LOADS:
            bottom = y - side - ROW_GAP
            band_y = None
            for center in self.centers:
                band_y = self.draw_cell(center, bottom, side, width, length)
            self.bands.append((net, band_y))
            y = bottom
        self.bottom = y

        # Top-plate tracks and the vssa straps at the column edges
        for center in self.centers:
            for side in (-1, 1):
                left, right = self.trunk(center, side)
                self.drawing.box("tm1", left, self.bottom + 0.2, right, -0.2)
                x = (left + right) / 2
                # Contacts only in the rows, where the straps cross them
                self.drawing.ptap(x - 0.2, self.bottom, x + 0.2, 0.0, contacts=False)

    def draw_cell(self, center, bottom, side, width, length):
        drawing = self.drawing

        # Tap row along the cell's foot
        left, right = self.trunk(center, -1)[0], self.trunk(center, 1)[1]
        drawing.ptap((left + right) / 2 - (right - left) / 2 + 0.82 - 0.2, bottom + 0.1,
                     (left + right) / 2 + (right - left) / 2 - 0.82 + 0.2, bottom + 0.5)

        # Capacitor pair on one bottom plate, ring A's on the left
        cap = drawing.pcell("cmim", w=f"{side:g}u", l=f"{side:g}u")
        y = bottom + 0.9
        for x in (center - MIM_GAP / 2 - side, center + MIM_GAP / 2):
            drawing.place(cap, pya.DCplxTrans(1, 0, False, x, y))
        drawing.box("m5", center - MIM_GAP / 2 - side - 0.6, y - 0.6, center + MIM_GAP / 2 + side + 0.6, y + side + 0.6)
        # The kit's top plate under 1.98 um is narrower than TM1.a, so every plate is drawn at least 1.64 um
        plate = max(TM1_WIDTH, side - 0.34)
        low, high = y + side / 2 - plate / 2, y + side / 2 + plate / 2
        for x in (center - MIM_GAP / 2 - side / 2, center + MIM_GAP / 2 + side / 2):
            drawing.box("tm1", x - plate / 2, low, x + plate / 2, high)
        drawing.box("tm1", self.trunk(center, -1)[1] - 0.1, low, center - MIM_GAP / 2 - side / 2, high)
        drawing.box("tm1", center + MIM_GAP / 2 + side / 2, low, self.trunk(center, 1)[0] + 0.1, high)

        # Switch turned on its side under the pair, drain up to the plates, source down to the taps
        switch = Mos(drawing, "nmos", (width, length, 1), center - width / 2, bottom + 0.9, rotation=90)
        source, drain = switch.strips[0], switch.strips[-1]
        drawing.box("m1", source.left, bottom + 0.3, source.right, source.center().y)
        gate_y = switch.gates[0].center().y
        stack_y = gate_y + 0.75
        drawing.box("m1", center - 0.15, drain.center().y, center + 0.15, stack_y)
        drawing.stack(center, stack_y, "m1", "m5")

        # Gate out to the band line on Metal3
        gate = switch.gates[0]
        contact_x = switch.activ.left - 0.45
        drawing.box("poly", contact_x, gate.bottom, gate.left + 0.01, gate.top)
        drawing.poly_contact(contact_x, gate_y)
        drawing.stack(contact_x, gate_y, "m1", "m3")
        return gate_y


def draw_header(drawing, bottom, x):
    """Header PMOS with its gate bar below, drains down to vring at y = bottom, sources up to vdda."""
    gate_y = bottom + 3.2
    device = Mos(drawing, "pmos", HEADER, x, gate_y + 0.6)
    top = device.activ.top + 0.6
    drawing.ntap(device.activ.left - 0.6, top, device.activ.right + 0.6, top + 0.4)
    drawing.box("nwell", device.activ.left - 1.1, gate_y - 0.5, device.activ.right + 1.1, top + 0.8)
    to_rail(drawing, device.even(), top + 0.2)
    to_rail(drawing, device.odd(), bottom)
    ends = (device.activ.left - 0.6, device.activ.right + 0.6)
    for contact_x in ends:
        join_gates(drawing, [device], gate_y, contact_x)
    drawing.box("m2", ends[0] - 0.2, gate_y - 0.2, ends[1] + 0.2, gate_y + 0.2)
    return {"vdda": (device.activ.left, top + 0.2), "vhdr": (ends[0], gate_y)}


def drop(drawing, start, track_y):
    """Metal3 vertical from a Metal2 pad at start down to a Metal2 track."""
    x, y = start
    drawing.pad("v2", x, y, 0.19)
    drawing.pad("m3", x, y, 0.41)
    drawing.box("m3", x - 0.1, track_y, x + 0.1, y)
    drawing.pad("v2", x, track_y, 0.19)
    drawing.pad("m3", x, track_y, 0.41)
    drawing.pad("m2", x, track_y, 0.41)


def main():
    drawing = Drawing()
    half = MIM_GAP / 2 + max(side for _, side, _, _ in LOADS) + 0.7
    pitch = 2 * half + 3 * TM1_WIDTH
    bank = Bank(drawing, [0.0, pitch])
    trunks = {"n1a": bank.trunk(0.0, -1), "n1b": bank.trunk(0.0, 1),
              "n2a": bank.trunk(pitch, -1), "n2b": bank.trunk(pitch, 1)}
    left_edge = trunks["n1a"][0] - 0.6
    right_edge = trunks["n2b"][1] + 0.6

    # Channel tracks between the bank and the ring transistors
    tracks = {name: 1.0 + 0.8 * k for k, name in enumerate(["n2b", "n2a", "n1b", "n1a", "ring_en", "out"])}
    row = Row(tracks["out"] + 0.7)

    # Ring transistors, each stage above its own track
    slots = {"XA1": -3.0, "XB1": 0.5, "XA2": 3.5, "XB2": pitch - 3.7, "XMA": pitch - 0.8, "XMB": pitch + 6.8}
    wiring = {"XA1": ("out", "n1a"), "XB1": ("out", "n1b"), "XA2": ("n1a", "n2a"), "XB2": ("n1b", "n2b")}
    spans = {name: [] for name in tracks}
    for name, (net_in, net_out) in wiring.items():
        pins = draw_stage(drawing, row, slots[name], {})
        for net, key in ((net_in, "in"), (net_out, "out")):
            drop(drawing, pins[key], tracks[net])
            spans[net].append(pins[key][0])
    for name, net_in in (("XMA", "n2a"), ("XMB", "n2b")):
        pins = draw_nand(drawing, row, slots[name])
        for net, key in ((net_in, "in"), ("ring_en", "en"), ("out", "out")):
            drop(drawing, pins[key], tracks[net])
            spans[net].append(pins[key][0])

    # Stage nodes down to their top-plate tracks
    for net, (left, right) in trunks.items():
        x = (left + right) / 2
        drawing.box("tm1", left, -0.3, right, tracks[net] + 0.82)
        drawing.stack(x, tracks[net], "m2", "tm1")
        spans[net].append(x)

    # Pins of out and ring_en at the left edge
    for net in ("out", "ring_en"):
        spans[net].append(left_edge - 1.5)
    for net, xs in spans.items():
        drawing.box("m2", min(xs) - 0.2, tracks[net] - 0.1, max(xs) + 0.2, tracks[net] + 0.1)
    drawing.label("m2", "out", left_edge - 1.4, tracks["out"])
    drawing.label("m2", "ring_en", left_edge - 1.4, tracks["ring_en"])

    # Rails of the ring row, joined to the bank's straps
    device_right = slots["XMB"] + 5.0
    drawing.ptap(left_edge, row.tap_n[0], device_right, row.tap_n[1])
    drawing.ntap(left_edge + 0.4, row.tap_p[0], device_right - 0.4, row.tap_p[1])
    drawing.box("nwell", left_edge, row.well[0], device_right, row.well[1])
    for center in bank.centers:
        for side in (-1, 1):
            x = sum(bank.trunk(center, side)) / 2
            drawing.box("m1", x - 0.2, -0.1, x + 0.2, row.tap_n[1] - 0.05)
    drawing.label("m1", "vssa", left_edge + 0.5, sum(row.tap_n) / 2)

    # Header above the ring row, its drains landing on the vring rail
    vring_y = sum(row.tap_p) / 2
    header = draw_header(drawing, vring_y, left_edge + 1.0)
    drawing.label("m1", "vdda", *header["vdda"])
    drawing.label("m2", "vhdr", header["vhdr"][0] - 0.1, header["vhdr"][1])

    # Band lines across both columns on Metal3, the analog slices joined on Metal4
    controls = []
    for net, y in bank.bands:
        drawing.box("m3", left_edge - 2.0, y - 0.15, right_edge, y + 0.15)
        if net == "vctrl":
            controls.append(y)
        else:
            drawing.label("m3", net, left_edge - 1.9, y)
    strap_x = left_edge - 1.0
    drawing.box("m4", strap_x - 0.15, min(controls) - 0.2, strap_x + 0.15, max(controls) + 0.2)
    for y in controls:
        drawing.pad("v3", strap_x, y, 0.19)
    drawing.label("m3", "vctrl", left_edge - 1.9, controls[0])

    # Header decoupling right of the bank, top plate up to vring and bottom plate down to the taps
    decap = drawing.pcell("cmim", w=f"{DECAP_SIDE:g}u", l=f"{DECAP_SIDE:g}u")
    x = right_edge + 2.0
    y = -1.0 - DECAP_SIDE
    drawing.place(decap, pya.DCplxTrans(1, 0, False, x, y))
    plate = drawing.shapes_of(decap, pya.DCplxTrans(), "tm1")[0]
    riser = x + DECAP_SIDE / 2
    drawing.box("tm1", riser - 0.82, y + plate.top - 0.5, riser + 0.82, vring_y + 0.82)
    drawing.stack(riser, vring_y, "m1", "tm1")
    drawing.box("m1", device_right - 1.0, row.tap_p[0] + 0.02, riser + 0.2, row.tap_p[1] - 0.02)
    strap = sum(bank.trunk(pitch, 1)) / 2
    tab_y = bank.bottom + 0.3
    drawing.box("m5", strap - 0.31, tab_y - 0.31, x, tab_y + 0.31)
    drawing.box("m5", x - 0.6, tab_y - 0.31, x, y + 1.0)
    drawing.stack(strap, tab_y, "m1", "m5")

    drawing.write(OUTPUT)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
