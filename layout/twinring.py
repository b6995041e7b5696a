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
HEADER = (224.0, 1.0, 112)
HEADER_ROWS = 7
STAGE_N = (2.5, 0.13, 2)
STAGE_P = (6.0, 0.13, 2)
NAND_PI = (6.0, 0.13, 2)
NAND_PE = (0.5, 0.13, 1)
NAND_NI = (5.0, 0.13, 2)
NAND_NE = (5.0, 0.13, 2)
DECAP_SIDE = 30.0

# Load cells of one delay stage: (gate net, capacitor side, switch width, switch length)
LOADS = ([(f"fine_on{k}", 1.75, 0.36, 0.13) for k in range(3)]
         + [(f"coarse_on{k}", 3.55, 1.44, 0.13) for k in range(7)]
         + [("vctrl", 1.8, 3.4, 0.35), ("vctrl", 1.8, 1.6, 0.2), ("vctrl", 2.0, 1.0, 0.16), ("vctrl", 3.0, 0.58, 0.13)])

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIAS = ["v1", "v2", "v3", "v4", "tv1"]

# Capacitor gap inside a cell, gap between rows, and top-plate bridge width
MIM_GAP = 1.7
ROW_GAP = 1.5
TM1_WIDTH = 1.64


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("twinring")
        self.cell = self.top
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.cells = {}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pad(self, layer, x, y, width, height=None):
        height = width if height is None else height
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, name, x, y):
        number, _ = LAYERS[layer]
        pin = self.layout.layer(number, 2)
        self.top.shapes(pin).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
        self.top.shapes(pin).insert(pya.DText(name, pya.DTrans(x, y)))
        self.top.shapes(self.layout.layer(number, 25)).insert(pya.DText(name, pya.DTrans(x, y)))

    def name_net(self, layer, name, x, y):
        number, _ = LAYERS[layer]
        self.top.shapes(self.layout.layer(number, 25)).insert(pya.DText(name, pya.DTrans(x, y)))

    def pcell(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(kind, "SG13_dev", params)
        return self.cells[key]

    def place(self, cell, trans):
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))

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
                self.pad(metal, x, y, TM1_WIDTH)
            elif metal == "m5" and level < last:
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
    """One placed transistor with its diffusion strips and gate fingers, in the drawn cell's coordinates."""

    def __init__(self, drawing, kind, size, x, y, rotation=0):
        width, length, fingers = size
        params = dict(w=f"{width:g}u", l=f"{length:g}u", ng=fingers)
        cell = drawing.pcell(kind, **params)
        bbox = self._merge(drawing.shapes_of(cell, pya.DCplxTrans(), "activ"))

        # Put the active area's lower left on (x, y)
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


def draw_stage(drawing, row, x):
    """Inverter of one delay stage."""
    nmos = Mos(drawing, "nmos", STAGE_N, x, row.n)
    pmos = Mos(drawing, "pmos", STAGE_P, x, row.p)
    to_rail(drawing, nmos.even(), sum(row.tap_n) / 2)
    to_rail(drawing, pmos.even(), sum(row.tap_p) / 2)

    # Join the drains on Metal2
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
    return {"in": (in_x, row.gap_mid), "out": (out_x, y_n), "right": max(nmos.activ.right, pmos.activ.right)}


def draw_nand(drawing, row, x):
    """Merging NAND half: the enable pair left of the input pair, with the NMOS stack joined on Metal2."""
    lower = Mos(drawing, "nmos", NAND_NE, x, row.n)
    inner = Mos(drawing, "nmos", NAND_NI, lower.activ.right + 0.92, row.n)
    enable = Mos(drawing, "pmos", NAND_PE, x, row.p)
    pull = Mos(drawing, "pmos", NAND_PI, inner.activ.left, row.p)
    to_rail(drawing, lower.even(), sum(row.tap_n) / 2)
    to_rail(drawing, pull.even() + enable.even(), sum(row.tap_p) / 2)
    drawing.box("psd", enable.activ.left - 0.18, row.p - 0.3, pull.activ.right + 0.18, pull.activ.top + 0.3)

    # Join the NMOS stack node
    y_stack = inner.activ.bottom + 0.2
    y_out = inner.activ.top - 0.2
    stack = lower.odd() + inner.even()
    for strip in stack:
        strip_via(drawing, strip, y_stack)
    drawing.box("m2", stack[0].left - 0.06, y_stack - 0.1, stack[-1].right + 0.06, y_stack + 0.1)
    for strip in inner.odd():
        strip_via(drawing, strip, y_out)

    # Join the output drains
    y_p = pull.activ.bottom + 0.25
    drains = enable.odd() + pull.odd()
    for strip in drains:
        strip_via(drawing, strip, y_p)
    out_x = inner.odd()[0].center().x
    drawing.box("m2", out_x - 0.1, y_out, out_x + 0.1, y_p)
    drawing.box("m2", drains[0].left - 0.06, y_p - 0.1, drains[-1].right + 0.06, y_p + 0.1)

    in_x = inner.activ.left - 0.45
    en_x = lower.activ.left - 0.45
    join_gates(drawing, [inner, pull], row.gap_mid, in_x)
    join_gates(drawing, [lower, enable], row.gap_mid, en_x)
    return {"in": (in_x, row.gap_mid), "en": (en_x, row.gap_mid), "out": (out_x, y_out),
            "right": max(inner.activ.right, pull.activ.right)}


WIDEST = max(side for _, side, _, _ in LOADS)
# Capacitors line up on their inner edges, and each ring's bridge runs over the inner 1.64 um of its plates
PLATE_X = MIM_GAP / 2 + TM1_WIDTH / 2
EDGE = MIM_GAP / 2 + WIDEST + 0.6


def plate_height(side):
    # The kit's top plate under 1.98 um is narrower than TM1.a, so every plate is drawn at least 1.64 um
    return max(TM1_WIDTH, side - 0.34)


class Bank:
    """Load cells in one column: stage 1 rows up from the gap, stage 2 rows down from it."""

    def __init__(self, drawing, stage1_bottom, stage2_top, strap):
        self.drawing = drawing
        self.strap = strap
        self.rows = {1: [], 2: []}
        y = stage1_bottom
        for net, side, width, length in LOADS:
            self.rows[1].append((net, y, side, self.draw_cell(y, side, width, length)))
            y += side + ROW_GAP
        self.top = y
        y = stage2_top
        for net, side, width, length in LOADS:
            y -= side + ROW_GAP
            self.rows[2].append((net, y, side, self.draw_cell(y, side, width, length)))
        self.bottom = y

        # Draw the vssa straps
        # They carry no contacts, because contacts where they cross a tap row merge into bars.
        for x in (-strap, strap):
            drawing.ptap(x - 0.2, self.bottom, x + 0.2, self.top, contacts=False)

    def plate_span(self, stage):
        """Lowest and highest top-plate edge of a stage's capacitors."""
        middles = [(bottom + 0.9 + side / 2, plate_height(side) / 2) for _, bottom, side, _ in self.rows[stage]]
        return min(mid - half for mid, half in middles), max(mid + half for mid, half in middles)

    def draw_cell(self, bottom, side, width, length):
        drawing = self.drawing
        drawing.ptap(-self.strap - 0.2, bottom + 0.1, self.strap + 0.2, bottom + 0.5)

        # Place the capacitor pair on one bottom plate
        cap = drawing.pcell("cmim", w=f"{side:g}u", l=f"{side:g}u")
        y = bottom + 0.9
        plate = plate_height(side)
        for sign in (-1, 1):
            x = sign * (MIM_GAP / 2 + side / 2)
            drawing.place(cap, pya.DCplxTrans(1, 0, False, x - side / 2, y))

            # Draw a plate no wider than the bridge exactly under it, which leaves no notch
            if plate <= TM1_WIDTH:
                x = sign * PLATE_X
            drawing.box("tm1", x - plate / 2, y + side / 2 - plate / 2, x + plate / 2, y + side / 2 + plate / 2)
        drawing.box("m5", -MIM_GAP / 2 - side - 0.6, y - 0.6, MIM_GAP / 2 + side + 0.6, y + side + 0.6)

        # Turn the switch on its side under the pair
        switch = Mos(drawing, "nmos", (width, length, 1), -width / 2, bottom + 0.9, rotation=90)
        source, drain = switch.strips[0], switch.strips[-1]
        drawing.box("m1", source.left, bottom + 0.3, source.right, source.center().y)
        gate = switch.gates[0]
        gate_y = gate.center().y
        stack_y = gate_y + 0.75
        drawing.box("m1", -0.15, drain.center().y, 0.15, stack_y)
        drawing.stack(0.0, stack_y, "m1", "m5")

        # Bring the gate up to its band line
        contact_x = switch.activ.left - 0.45
        drawing.box("poly", contact_x, gate.bottom, gate.left + 0.01, gate.top)
        drawing.poly_contact(contact_x, gate_y)
        drawing.stack(contact_x, gate_y, "m1", "m2")
        return gate_y


# Heights in the gap between the stages: the stage inverters in the upper row, the NAND in the lower
# row turned upside down, so that both NMOS rows share one vssa rail
RING_EN_Y = 0.6
LOWER = Row(0.0)
UPPER = Row(LOWER.well[1] + 0.6)
FLIP = UPPER.tap_n[1]


def flipped(low, high):
    """A height range of the lower row's cell, in the top cell."""
    return FLIP - high, FLIP - low


# Clearance of ring A's transistors from the centre line
CENTRE = 0.35


def via23(drawing, x, y):
    drawing.pad("v2", x, y, 0.19)
    drawing.pad("m3", x, y, 0.41)


def via34(drawing, x, y):
    drawing.pad("m3", x, y, 0.41)
    drawing.pad("v3", x, y, 0.19)
    drawing.pad("m4", x, y, 0.41)


def riser(drawing, x, low, high):
    drawing.box("m3", x - 0.1, low, x + 0.1, high)


def half_places(cells):
    """Where ring A's cells go, and how far left of the centre their transistors reach."""
    stage, nand = cells

    # Put the NAND against the centre and the first stage's input over the NAND's output
    nand_x = -CENTRE - nand["pins"]["right"]
    first_x = nand_x + nand["pins"]["out"][0] + stage["pins"]["in"][0]
    second_x = first_x - stage["pins"]["right"] + 2 * stage["pins"]["in"][0] - 0.02
    places = {"XA1": pya.DCplxTrans(1, 180, True, first_x, UPPER.tap_n[0]),
              "XA2": pya.DCplxTrans(1, 180, True, second_x, UPPER.tap_n[0]),
              "XMA": pya.DCplxTrans(1, 0, True, nand_x, FLIP)}
    reach = max(stage["pins"]["right"] - second_x, 0.17 - nand["pins"]["en"][0] - nand_x)
    return places, reach


def draw_half(drawing, bank, cells, places):
    """Ring A's transistors and top-plate bridges; ring B is this cell mirrored."""
    stage, nand = cells
    pins = {}
    for name, trans in places.items():
        cell = nand if name == "XMA" else stage
        drawing.place(cell["cell"], trans)
        pins[name] = {key: trans * pya.DPoint(*point) for key, point in cell["pins"].items() if key != "right"}

    # Run out up to the first stage
    low, high = pins["XMA"]["out"], pins["XA1"]["in"]
    via23(drawing, low.x, low.y)
    via23(drawing, high.x, high.y)
    riser(drawing, low.x, low.y, high.y)

    # Join n1 to the stage-1 bridge above the PMOS
    bar = sum(UPPER.tap_p) / 2
    ends = [pins["XA1"]["out"], pins["XA2"]["in"]]
    for point in ends:
        via23(drawing, point.x, point.y)
        riser(drawing, point.x, point.y, bar)
        via34(drawing, point.x, bar)
    drawing.box("m4", min(p.x for p in ends) - 0.205, bar - 0.205, -PLATE_X + 0.205, bar + 0.205)
    landing = bar + 0.7
    drawing.box("m4", -PLATE_X - 0.205, bar, -PLATE_X + 0.205, landing)
    drawing.stack(-PLATE_X, landing, "m4", "tm1")
    drawing.box("tm1", -PLATE_X - 0.82, landing - 0.82, -PLATE_X + 0.82, bank.plate_span(1)[1])
    first = (-PLATE_X, landing)

    # Join n2 to the stage-2 bridge over the vssa rail
    bar = sum(UPPER.tap_n) / 2
    drain, gate = pins["XA2"]["out"], pins["XMA"]["in"]
    via23(drawing, drain.x, drain.y)
    riser(drawing, drain.x, bar, drain.y)
    via34(drawing, drain.x, bar)
    via23(drawing, gate.x, gate.y)
    riser(drawing, gate.x, gate.y, bar)
    via34(drawing, gate.x, bar)
    drawing.box("m4", drain.x - 0.205, bar - 0.205, -PLATE_X + 0.205, bar + 0.205)
    landing = bar - 0.7
    drawing.box("m4", -PLATE_X - 0.205, landing, -PLATE_X + 0.205, bar)
    drawing.stack(-PLATE_X, landing, "m4", "tm1")
    drawing.box("tm1", -PLATE_X - 0.82, bank.plate_span(2)[0], -PLATE_X + 0.82, landing + 0.82)
    second = (-PLATE_X, landing)

    # Take ring_en down under the NAND
    enable = pins["XMA"]["en"]
    via23(drawing, enable.x, enable.y)
    riser(drawing, enable.x, RING_EN_Y, enable.y)
    drawing.pad("v3", enable.x, RING_EN_Y, 0.19)
    drawing.pad("m3", enable.x, RING_EN_Y, 0.41)
    return {"en": enable.x, "out": high, "n1": first, "n2": second}


def draw_header(drawing, bottom, x):
    """Header PMOS in rows stacked upwards, each with its gate bar below, drains down to its vring rail and
    sources up to its vdda tap."""
    width, length, fingers = HEADER
    assert fingers % HEADER_ROWS == 0, "header fingers must split evenly into rows"
    size = (width / HEADER_ROWS, length, fingers // HEADER_ROWS)
    rails, taps = [], []
    for row in range(HEADER_ROWS):
        gate_y = bottom + 1.0
        device = Mos(drawing, "pmos", size, x, gate_y + 0.6)
        top = device.activ.top + 0.6
        drawing.ntap(device.activ.left - 0.6, top, device.activ.right + 0.6, top + 0.4)
        to_rail(drawing, device.even(), top + 0.2)
        to_rail(drawing, device.odd(), bottom)
        ends = (device.activ.left - 0.6, device.activ.right + 0.6)
        for contact_x in ends:
            join_gates(drawing, [device], gate_y, contact_x)
        drawing.box("m2", ends[0] - 0.2, gate_y - 0.2, ends[1] + 0.2, gate_y + 0.2)
        rails.append(bottom)
        taps.append(top + 0.2)
        if row == 0:
            first_gate = gate_y
        bottom = top + 1.0

    # Cover every row with one NWell
    drawing.box("nwell", device.activ.left - 1.1, first_gate - 0.5, device.activ.right + 1.1, taps[-1] + 0.6)

    # Join the gate bars on the left and the vdda taps inside the right end of the taps
    drawing.box("m2", ends[0] - 0.2, first_gate - 0.2, ends[0] + 0.2, gate_y + 0.2)
    tie_x = device.activ.right + 0.3
    for y in taps:
        drawing.stack(tie_x, y, "m1", "m3")
    drawing.box("m3", tie_x - 0.2, taps[0] - 0.2, tie_x + 0.2, taps[-1] + 0.2)
    return {"vdda": (device.activ.left, taps[0]), "vhdr": (ends[0], first_gate), "rails": rails,
            "span": (device.activ.left - 1.1, device.activ.right + 1.1), "gate_end": ends[1] + 0.2}


def device_cell(drawing, name, draw):
    """Draw one ring cell at the origin of its own cell and return it with its pins."""
    cell = drawing.layout.create_cell(name)
    drawing.cell = cell
    pins = draw(drawing, Row(0.0), 0.0)
    drawing.cell = drawing.top
    return {"cell": cell, "pins": pins}


def main():
    drawing = Drawing()
    cells = (device_cell(drawing, "ring_stage", draw_stage), device_cell(drawing, "ring_nand", draw_nand))
    places, reach = half_places(cells)

    # Size the wells and straps from the transistors
    well = reach + 0.45
    strap = max(EDGE + 2.35, well + 0.9)
    bank = Bank(drawing, UPPER.well[1] + 0.4, 0.0, strap)

    # Place ring A and its mirror image, ring B
    half = drawing.layout.create_cell("ring_half")
    drawing.cell = half
    ends = draw_half(drawing, bank, cells, places)
    drawing.cell = drawing.top
    for trans in (pya.DCplxTrans(), pya.DCplxTrans(1, 180, True, 0, 0)):
        drawing.place(half, trans)

    # Join out and ring_en across the centre
    out = ends["out"]
    drawing.box("m2", out.x - 0.2, out.y - 0.1, -out.x + 0.2, out.y + 0.1)
    drawing.label("m2", "out", 0.0, out.y)

    # Name the stage nodes, which the benches probe, on both rings
    # Ring B is ring A mirrored about the centre line.
    for node in ("n1", "n2"):
        x, y = ends[node]
        drawing.name_net("tm1", f"{node}a", x, y)
        drawing.name_net("tm1", f"{node}b", -x, y)
    drawing.box("m4", -strap - 0.9, RING_EN_Y - 0.15, -ends["en"] + 0.2, RING_EN_Y + 0.15)
    drawing.label("m4", "ring_en", -strap - 0.8, RING_EN_Y)

    # Close the ptap around the ring transistors
    # The straps, the shared rail, a stripe under the NAND row and stage 1's first tap row enclose them.
    drawing.ptap(-strap - 0.2, UPPER.tap_n[0], strap + 0.2, UPPER.tap_n[1])
    drawing.ptap(-strap - 0.2, 0.1, strap + 0.2, 0.5)
    drawing.label("m1", "vssa", -strap, sum(UPPER.tap_n) / 2)

    # Lay the vring rails and join them to the riser
    taps = (flipped(*LOWER.tap_p), UPPER.tap_p)
    for (low, high), nwell in zip(taps, (flipped(*LOWER.well), UPPER.well)):
        drawing.ntap(-reach - 0.2, low, reach + 0.2, high)
        drawing.box("nwell", -well, nwell[0], well, nwell[1])
    vring_y = sum(taps[0]) / 2
    riser_x = strap + 1.2
    for low, high in taps:
        y = (low + high) / 2
        drawing.pad("v1", reach - 0.1, y, 0.19)
        drawing.box("m2", reach - 0.3, y - 0.2, riser_x + 0.2, y + 0.2)

    # Draw the header above stage 1
    rail_y = bank.top + 1.0
    row_size = (HEADER[0] / HEADER_ROWS, HEADER[1], HEADER[2] // HEADER_ROWS)
    header_cell = drawing.pcell("pmos", w=f"{row_size[0]:g}u", l=f"{row_size[1]:g}u", ng=row_size[2])
    width = Mos._merge(drawing.shapes_of(header_cell, pya.DCplxTrans(), "activ")).width()
    header = draw_header(drawing, rail_y, -width / 2)

    # Join the header's vring rails clear of its gate bars
    join_x = max(riser_x, header["gate_end"] + 0.45)
    for y in header["rails"]:
        drawing.box("m1", header["span"][0], y - 0.2, max(header["span"][1], join_x + 0.2), y + 0.2)
        drawing.pad("v1", join_x, y, 0.19)
    drawing.box("m2", join_x - 0.2, rail_y - 0.2, join_x + 0.2, header["rails"][-1] + 0.2)
    drawing.pad("v1", riser_x, rail_y, 0.19)
    drawing.box("m2", riser_x - 0.2, vring_y - 0.2, riser_x + 0.2, rail_y + 0.2)
    drawing.label("m1", "vdda", *header["vdda"])
    drawing.label("m2", "vhdr", header["vhdr"][0] - 0.1, header["vhdr"][1])

    # Run the band lines across the column
    # Metal2 keeps them further from the bottom plates than Metal3, and Metal3 joins the stages.
    names = [f"fine_on{k}" for k in range(3)] + [f"coarse_on{k}" for k in range(7)] + ["vctrl"]
    for index, name in enumerate(names):
        x = -strap - 2.0 - 0.6 * index
        ys = [band_y for stage in (1, 2) for net, _, _, band_y in bank.rows[stage] if net == name]
        for y in ys:
            drawing.box("m2", x - 0.2, y - 0.15, strap + 0.4, y + 0.15)
            drawing.pad("v2", x, y, 0.19)
        drawing.box("m3", x - 0.15, min(ys) - 0.2, x + 0.15, max(ys) + 0.2)
        drawing.label("m2", name, x, max(ys))

    # Centre the header decoupling under stage 2
    # Beside the column its vring plate loaded one ring's plates more than the other's.
    decap = drawing.pcell("cmim", w=f"{DECAP_SIDE:g}u", l=f"{DECAP_SIDE:g}u")
    x = -DECAP_SIDE / 2
    top = bank.bottom - 3.0
    y = top - DECAP_SIDE
    drawing.place(decap, pya.DCplxTrans(1, 0, False, x, y))
    drawing.box("m2", riser_x - 0.2, top + 1.6, riser_x + 0.2, vring_y + 0.2)
    drawing.box("tm1", riser_x - 0.82, top - 1.0, riser_x + 0.82, top + 2.4)
    drawing.box("tm1", x + DECAP_SIDE - 1.0, top - 2.64, riser_x + 0.82, top - 1.0)
    drawing.stack(riser_x, top + 1.6, "m2", "tm1")
    drawing.box("m5", strap - 0.31, top + 0.6, strap + 0.31, bank.bottom + 0.6)
    drawing.stack(strap, bank.bottom + 0.3, "m1", "m5")

    drawing.write(OUTPUT)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
