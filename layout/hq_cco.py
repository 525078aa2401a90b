# Ring oscillator hq_cco layout

import os
import sys

import pya

# KLayout's own Python does not see the project, so the netlist reader is found from this file
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from hq.spice import device_fingers, device_sizes  # noqa: E402

SCHEMATIC = "circuits/hq_cco.sp"
OUTPUT = "build/layout/hq_cco.gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "TopMetal1": (126, 0),
    "Metal5": (67, 0),
    "Metal1.pin": (8, 2), "Metal2.pin": (10, 2), "Metal4.pin": (50, 2),
}
VIA_BELOW = {"Via1": "Metal1", "Via2": "Metal2", "Via3": "Metal3"}
VIA_ABOVE = {"Via1": "Metal2", "Via2": "Metal3", "Via3": "Metal4"}

# Stage devices: name, kind, total width, length, fingers, column, mirrored.
# Every stage finger is 5 um wide, so both rows have one height. The finger counts stay low on
# purpose: the extracted netlist holds one device a finger, and every run of the core pays for each.
STAGE_FINGER = 5.0
STAGE_PMOS = [
    ("XMpp", "pmos", 20.0, 0.15, 4, 0, False),
    ("XMlpp", "pmos", 10.0, 0.13, 2, 1, False),
    ("XMlpn", "pmos", 10.0, 0.13, 2, 2, True),
    ("XMpn", "pmos", 20.0, 0.15, 4, 3, True),
]
STAGE_NMOS = [
    ("XMnp", "nmos", 10.0, 0.26, 2, 0, False),
    ("XMlnp", "nmos", 5.0, 0.26, 1, 1, False),
    ("XMlnn", "nmos", 5.0, 0.26, 1, 2, True),
    ("XMnn", "nmos", 10.0, 0.26, 2, 3, True),
]
DEVICE_GAP = 0.6

# Rows, bottom to top, with a 2.31 um channel between the NMOS and PMOS rows
NMOS_Y = 0.0
PMOS_Y = NMOS_Y + STAGE_FINGER + 2.31
VSS_STRAP = (-1.60, -0.20)
VR_STRAP = (PMOS_Y + STAGE_FINGER + 0.20, PMOS_Y + STAGE_FINGER + 1.79)
SOURCE_Y = VR_STRAP[1] + 1.20
ON_LINE_Y = NMOS_Y + STAGE_FINGER + 0.85
OP_LINE_Y = NMOS_Y + STAGE_FINGER + 1.40
NMOS_DRAIN_Y = 0.40
PMOS_DRAIN_Y = PMOS_Y + STAGE_FINGER - 0.30
TRACK_WIDTH = 0.24

# Tap bus, bottom to top, with a vss shield on both sides of every tap. Taps next to each other
# coupled 135 degrees apart on one side only, which skewed the p taps against the n taps.
TAPS = ["p1", "n1", "p2", "n2", "p3", "n3", "p4", "n4"]
BUS = ["vss"] + [net for tap in TAPS for net in (tap, "vss")]
TRACK_PITCH = (PMOS_DRAIN_Y - NMOS_DRAIN_Y) / (len(BUS) - 1)


def bus_y(index):
    """Centre of a bus track on the 5 nm grid, so that its vias keep their drawn width."""
    return round((NMOS_DRAIN_Y + index * TRACK_PITCH) * 200) / 200


SHIELDS = [bus_y(index) for index, net in enumerate(BUS) if net == "vss"]


def track_y(net):
    return bus_y(BUS.index(net))


# Stage nets as in the schematic: ip, in, op, on
STAGES = [
    ("n4", "p4", "p1", "n1"),
    ("p1", "n1", "p2", "n2"),
    ("p2", "n2", "p3", "n3"),
    ("p3", "n3", "p4", "n4"),
]

# Decoupling capacitors side by side left of the ring, their bottom plates abutting
CAP_SIZE = 20.0
CAP_COUNT = 2
CAP_PITCH = CAP_SIZE + 1.2
CAP_X = -24.4
CAP_Y = -3.0
LEFT_EDGE = CAP_X - (CAP_COUNT - 1) * CAP_PITCH - 0.6


def check_sizes(sizes, fingers):
    """Stop when a device drawn at a fixed size no longer has the schematic's size or finger count."""
    drawn = [(("hq_cco_stage", spec[0].lower()), spec[2], spec[3], 1) for spec in STAGE_PMOS + STAGE_NMOS]
    drawn.append((("hq_cco", "xcdec"), CAP_SIZE, CAP_SIZE, CAP_COUNT))
    for key, width, length, count in drawn:
        if sizes.get(key) != (width, length, count):
            raise RuntimeError("%s is %s in %s but drawn as w=%g l=%g m=%d"
                               % (key[1], sizes.get(key), SCHEMATIC, width, length, count))

    # The kit's model of one wide finger differs from the drawn fingers, so the schematic gives ng
    for spec in STAGE_PMOS + STAGE_NMOS:
        key = ("hq_cco_stage", spec[0].lower())
        if fingers.get(key) != spec[4]:
            raise RuntimeError("%s has ng=%s in %s but is drawn with %d fingers" % (spec[0], fingers.get(key), SCHEMATIC, spec[4]))


def snap(value):
    return round(value * 200) / 200


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("hq_cco")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        shape = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.index[layer]).insert(shape)

    def via(self, via, x, y):
        """Place one via with 0.055 um of metal around it on both sides."""
        self.box(via, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in (VIA_BELOW[via], VIA_ABOVE[via]):
            self.box(metal, x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def stack(self, x, y, top="Metal3"):
        vias = {"Metal2": ["Via1"], "Metal3": ["Via1", "Via2"], "Metal4": ["Via1", "Via2", "Via3"]}
        for via in vias[top]:
            self.via(via, x, y)

        # Widen the Metal2 landing to its minimum area
        self.box("Metal2", x - 0.25, y - 0.15, x + 0.25, y + 0.15)

    def strap(self, x1, x2, span, vias_from, inner):
        """Draw a supply strap on Metal1 and a narrower one on Metal2, joined by Via1 every micron.

        The Metal2 part keeps 0.4 um further from the rows than the Metal1 part, because at the
        same edge it loaded every tap through the Metal2 drain bars.
        """
        self.box("Metal1", x1, span[0], x2, span[1])
        low, high = (span[0], span[1] - 0.4) if inner == "high" else (span[0] + 0.4, span[1])
        self.box("Metal2", x1, low, x2, high)
        x = vias_from
        while x < x2 - 0.4:
            for y in (low + 0.25, high - 0.25):
                self.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            x += 1.0

    def pcell(self, name, parameters, x, y):
        cell = self.layout.create_cell(name, "SG13_dev", parameters)
        if cell is None:
            raise RuntimeError("PCell %s missing: is KLAYOUT_PATH set to the kit?" % name)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))
        return cell

    def label(self, layer, text, x1, y1, x2, y2):
        self.box(layer, x1, y1, x2, y2)
        self.top.shapes(self.index[layer]).insert(pya.DText(text, pya.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2))))


class Transistor:
    """One multi-finger PCell with its stripe and gate positions."""

    def __init__(self, drawing, kind, width, length, fingers, x, y, mirrored=False):
        self.drawing = drawing
        self.length = length
        self.fingers = fingers
        self.finger = width / fingers
        self.x = x
        self.y = y
        self.pitch = length + 0.38
        self.width = active_width(length, fingers)
        drawing.pcell(kind, {"w": "%gu" % width, "l": "%gu" % length, "ng": fingers}, x, y)

        # Mirror the source and drain roles when a single finger sits on the right half
        stripes = [x + 0.15 + i * self.pitch for i in range(fingers + 1)]
        parity = 1 if (mirrored and fingers % 2) else 0
        self.sources = [s for i, s in enumerate(stripes) if i % 2 == parity]
        self.drains = [s for i, s in enumerate(stripes) if i % 2 != parity]
        self.gates = [x + 0.34 + length / 2 + i * self.pitch for i in range(fingers)]
        self.top = y + self.finger

    def gate_bar(self, above):
        """Join the fingers with a poly bar and contact it from Metal1."""
        d = self.drawing
        edge = self.top if above else self.y
        sign = 1 if above else -1
        poly = sorted([edge + sign * 0.10, edge + sign * 0.48])
        cont = sorted([edge + sign * 0.25, edge + sign * 0.41])
        metal = sorted([edge + sign * 0.20, edge + sign * 0.46])
        d.box("GatPoly", self.gates[0] - 0.15, poly[0], self.gates[-1] + 0.15, poly[1])
        for gate in self.gates:
            d.box("Cont", gate - 0.08, cont[0], gate + 0.08, cont[1])
        d.box("Metal1", self.gates[0] - 0.13, metal[0], self.gates[-1] + 0.13, metal[1])
        return metal

    def extend(self, stripes, y):
        for stripe in stripes:
            self.drawing.box("Metal1", stripe - 0.08, self.y if y < self.y else self.top, stripe + 0.08, y)

    def stripe_vias(self, stripes, y, count=1, step=0.5):
        """Widen each stripe under a column of Via1 cuts."""
        for stripe in stripes:
            self.drawing.box("Metal1", stripe - 0.105, y - 0.15, stripe + 0.105, y + 0.15 + (count - 1) * step)
            for k in range(count):
                self.drawing.box("Via1", stripe - 0.095, y + k * step - 0.095, stripe + 0.095, y + k * step + 0.095)


def active_width(length, fingers):
    return fingers * (length + 0.38) + 0.30


def stage_places(x0):
    """Lower-left corners of the stage devices. The PMOS row sets the column centres."""
    places = {}
    centres = []
    x = x0
    for spec in STAGE_PMOS:
        places[spec[0]] = (spec, x, PMOS_Y)
        centres.append(x + active_width(spec[3], spec[4]) / 2)
        x += active_width(spec[3], spec[4]) + DEVICE_GAP
    for spec in STAGE_NMOS:
        places[spec[0]] = (spec, centres[spec[5]] - active_width(spec[3], spec[4]) / 2, NMOS_Y)
    return places, centres


def draw_dummy(drawing, place):
    """Draw a copy of a stage device with every terminal on its supply strap."""
    (name, kind, width, length, fingers, column, mirrored), x, y = place
    device = Transistor(drawing, kind, width, length, fingers, x, y)
    stripes = device.sources + device.drains
    if kind == "pmos":
        device.extend(stripes, VR_STRAP[0] + 0.01)
        device.gate_bar(above=True)
    else:
        device.extend(stripes, VSS_STRAP[1] - 0.01)
        device.gate_bar(above=False)
    return device


def draw_stage(drawing, x0, tracks_of):
    """Draw one stage and drop its four nets onto their bus tracks."""
    d = drawing
    places, centres = stage_places(x0)
    devices = {name: Transistor(d, spec[1], spec[2], spec[3], spec[4], x, y, spec[6])
               for name, (spec, x, y) in places.items()}
    pmos = {spec[0]: devices[spec[0]] for spec in STAGE_PMOS}
    nmos = {spec[0]: devices[spec[0]] for spec in STAGE_NMOS}

    # Tie sources to the supply straps
    for device in pmos.values():
        device.extend(device.sources, VR_STRAP[0] + 0.01)
    for device in nmos.values():
        device.extend(device.sources, VSS_STRAP[1] - 0.01)

    # Gate bars face the channel, joined by Metal1 columns
    for device in pmos.values():
        top = device.gate_bar(above=False)[1]
    for device in nmos.values():
        device.gate_bar(above=True)
    for centre in centres:
        d.box("Metal1", centre - 0.15, NMOS_Y + STAGE_FINGER + 0.20, centre + 0.15, top)

    # Collect drains on Metal2 bars, op on the left half and on on the right
    op_x = (pmos["XMpp"].x + pmos["XMpp"].width + pmos["XMlpp"].x) / 2
    on_x = (pmos["XMlpn"].x + pmos["XMlpn"].width + pmos["XMpn"].x) / 2
    for row, y in ((pmos, PMOS_DRAIN_Y), (nmos, NMOS_DRAIN_Y)):
        names = list(row)
        for half in (names[:2], names[2:]):
            stripes = [s for name in half for s in row[name].drains]
            for name in half:
                row[name].stripe_vias(row[name].drains, y)
            d.box("Metal2", min(stripes) - 0.15, y - 0.15, max(stripes) + 0.15, y + 0.15)

    # Cross the latch in the channel on Metal2
    d.box("Metal2", op_x - 0.15, OP_LINE_Y - 0.15, centres[2] + 0.15, OP_LINE_Y + 0.15)
    d.via("Via1", centres[2], OP_LINE_Y)
    d.box("Metal2", centres[1] - 0.15, ON_LINE_Y - 0.15, on_x + 0.15, ON_LINE_Y + 0.15)
    d.via("Via1", centres[1], ON_LINE_Y)

    # Run four Metal3 columns of one length over both rows
    columns = {"ip": centres[0], "op": op_x, "on": on_x, "in": centres[3]}
    low, high = NMOS_DRAIN_Y - 0.15, PMOS_DRAIN_Y + 0.15
    for net, x in columns.items():
        d.box("Metal3", x - 0.15, low, x + 0.15, high)
    for x in (op_x, on_x):
        d.via("Via2", x, PMOS_DRAIN_Y)
        d.via("Via2", x, NMOS_DRAIN_Y)
    d.via("Via2", op_x, OP_LINE_Y)
    d.via("Via2", on_x, ON_LINE_Y)
    d.stack(centres[0], OP_LINE_Y)
    d.stack(centres[3], OP_LINE_Y)

    # Drop each column onto its track
    for net, x in columns.items():
        y = track_y(tracks_of[net])
        d.box("Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def draw_shield_column(drawing, x, low):
    """Run a vss column on Metal3 from low to the top shield, tied to every shield it crosses."""
    drawing.box("Metal3", x - 0.15, low, x + 0.15, SHIELDS[-1] + 0.15)
    for y in SHIELDS:
        drawing.box("Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def main():
    d = Drawing()
    sizes = device_sizes(SCHEMATIC)
    check_sizes(sizes, device_fingers(SCHEMATIC))
    src_w, src_l, src_m = sizes[("hq_cco", "xmsrc")]

    # Stages in a row, all in one orientation
    stage_pitch = sum(active_width(spec[3], spec[4]) for spec in STAGE_PMOS) + len(STAGE_PMOS) * DEVICE_GAP
    first_centre = stage_places(0.0)[1][0]
    for k, nets in enumerate(STAGES):
        draw_stage(d, k * stage_pitch, dict(zip(("ip", "in", "op", "on"), nets)))

    # End each row with the neighbours an inner stage sees, so the outer stages match the inner ones
    before = stage_places(-stage_pitch)[0]
    after = stage_places(len(STAGES) * stage_pitch)[0]
    ends = [before[STAGE_PMOS[-1][0]], before[STAGE_NMOS[-1][0]], after[STAGE_PMOS[0][0]], after[STAGE_NMOS[0][0]]]
    dummies = [draw_dummy(d, place) for place in ends]
    left = dummies[0].x
    right = dummies[2].x + dummies[2].width
    pin_edge = right + 1.0

    # Supply straps on Metal1 and Metal2 with their taps; the vss vias start clear of the shield stack
    d.strap(LEFT_EDGE, pin_edge, VSS_STRAP, vias_from=0.5, inner="high")
    d.strap(left - 0.4, right + 0.3, VR_STRAP, vias_from=-1.0, inner="low")
    for k in range(4):
        centre = k * stage_pitch + (stage_pitch - DEVICE_GAP) / 2
        d.pcell("ptap1", {"w": "1u", "l": "1u"}, centre - 0.5, VSS_STRAP[0] + 0.20)
        d.pcell("ntap1", {"w": "1u", "l": "1u"}, centre - 0.5, VR_STRAP[0] + 0.32)
    d.box("NWell", left - 0.31, PMOS_Y - 0.31, right + 0.31, VR_STRAP[1])

    # Cover the whole PMOS row with one implant, because gaps under 0.31 um are illegal
    d.box("pSD", left - 0.18, PMOS_Y - 0.30, right + 0.18, PMOS_Y + STAGE_FINGER + 0.30)

    # Tap bus on Metal4 between its shields
    for net in TAPS:
        y = track_y(net)
        d.box("Metal4", first_centre - 0.3, y - TRACK_WIDTH / 2, pin_edge, y + TRACK_WIDTH / 2)
        d.label("Metal4.pin", net, pin_edge - 0.6, y - TRACK_WIDTH / 2, pin_edge, y + TRACK_WIDTH / 2)
    shield_left = -DEVICE_GAP / 2 - 0.3
    for y in SHIELDS:
        d.box("Metal4", shield_left, y - TRACK_WIDTH / 2, pin_edge, y + TRACK_WIDTH / 2)

    # Shield columns in the gaps between stages and at both ends, so every outer column has a vss
    # neighbour; the left one drops to the vss strap
    vss_y = (VSS_STRAP[0] + VSS_STRAP[1]) / 2
    for k in range(len(STAGES) + 1):
        x = k * stage_pitch - DEVICE_GAP / 2
        draw_shield_column(d, x, vss_y - 0.15 if k == 0 else SHIELDS[0] - 0.15)
    d.stack(-DEVICE_GAP / 2, vss_y)

    # Ring supply source as one row of one unit a finger, the unit the converter's master is made of
    fingers = src_m
    finger_w = src_w
    active = fingers * (src_l + 0.38) + 0.30
    src_x = (left + right) / 2 - active / 2
    source = Transistor(d, "pmos", fingers * finger_w, src_l, fingers, src_x, SOURCE_Y)
    source.extend(source.drains, VR_STRAP[1] - 0.1)
    gate_metal = source.gate_bar(above=True)
    vdd_low, vdd_high = SOURCE_Y + 0.4, source.top - 0.4
    rows = max(1, int((vdd_high - vdd_low - 0.3) / 0.5) + 1)
    source.stripe_vias(source.sources, vdd_low + 0.15, rows, 0.5)
    d.box("Metal1", LEFT_EDGE, gate_metal[0], source.gates[0], gate_metal[1])

    # Tie the source well along the top of its row, at most 10 um apart
    tap_y = gate_metal[1] + 0.29
    count = max(2, int(active / 10.0) + 2)
    for k in range(count):
        tap_x = src_x + 1.5 + k * (active - 4.0) / (count - 1)
        d.pcell("ntap1", {"w": "1u", "l": "1u"}, tap_x, tap_y)
        for dx in (0.25, 0.75):
            for dy in (0.25, 0.75):
                d.box("Via1", tap_x + dx - 0.095, tap_y + dy - 0.095, tap_x + dx + 0.095, tap_y + dy + 0.095)
    d.box("NWell", src_x - 0.31, SOURCE_Y - 0.31, src_x + active + 0.31, tap_y + 1.24)

    # Spread vdd on Metal2 from the source stripes to the taps, and feed it from the left edge
    vdd_feed = (vdd_low, vdd_low + 2.3)
    d.box("Metal2", LEFT_EDGE, vdd_feed[0], src_x, vdd_feed[1])
    d.box("Metal2", src_x, vdd_low, src_x + active, tap_y + 1.0)

    # Decoupling capacitors, top plates joined on TopMetal1 to vr and bottom plates on vss
    for k in range(CAP_COUNT):
        d.pcell("cmim", {"w": "%gu" % CAP_SIZE, "l": "%gu" % CAP_SIZE}, CAP_X - k * CAP_PITCH, CAP_Y)
    vr_y = (VR_STRAP[0] + VR_STRAP[1]) / 2
    d.pcell("via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2,
                          "vt1_columns": 1, "vt1_rows": 1}, -2.2, vr_y)
    d.box("TopMetal1", CAP_X - (CAP_COUNT - 1) * CAP_PITCH + CAP_SIZE - 1.5, vr_y - 0.82, -1.38, vr_y + 0.82)
    d.pcell("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2}, -2.6, vss_y)
    d.box("Metal5", CAP_X + CAP_SIZE, vss_y - 0.31, -2.25, vss_y + 0.31)

    # Port labels, supplies and bias on the left, taps on the right
    d.label("Metal1.pin", "vss", LEFT_EDGE, VSS_STRAP[0], LEFT_EDGE + 0.6, VSS_STRAP[1])
    d.label("Metal2.pin", "vdd", LEFT_EDGE, vdd_feed[0], LEFT_EDGE + 0.6, vdd_feed[1])
    d.label("Metal1.pin", "pbias", LEFT_EDGE, gate_metal[0], LEFT_EDGE + 0.6, gate_metal[1])

    # Ring supply out to the converter, which holds its master's drain at this level
    d.box("Metal1", right + 0.3, VR_STRAP[0], pin_edge, VR_STRAP[1])
    d.label("Metal1.pin", "vr", pin_edge - 0.6, VR_STRAP[0], pin_edge, VR_STRAP[1])

    # Write the flat-ready GDS
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    d.layout.write(OUTPUT)
    box = d.top.dbbox()
    print("hq_cco: source m=%d drawn as %d fingers of %g um, cell %.2f x %.2f um, written to %s"
          % (src_m, fingers, finger_w, box.width(), box.height(), OUTPUT))


main()
