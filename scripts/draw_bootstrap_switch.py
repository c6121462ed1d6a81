import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit_layers import (  # noqa: E402
    ACTIV, GATPOLY, CONT, METAL1, METAL2, PSD, VIA1, VIA2, METAL3, NWELL, VIA3, METAL4, VIA4, METAL5,
    TOPVIA1, TOPMETAL1, TEXT, write,
)


# sizes in nm
VIA = 190
CONT_SIZE = 160
CONT_PITCH = 500
POLY_PAD = 300
PAD = 290
GATE_PAD = 310
VIA_PAD = 400
COLUMN_PAD = 330
STUB = 200
TRACK = 240
BAR = 300
BAR_GAP = 200
GATE_OFFSET = 400
SLOT_GAP = 450
ROW_GAP = 200
TAP_WIDTH = 600
PSD_OVER = 100
NTAP_WIDTH = 1000
WELL_OVER = 400
WELL_GAP = 3000
VIN_SPINE = 600
GATE_SPINE = 400
BOOST_SIDE = 22000

# channel tracks of the booster, nm from the block's centre line. Nets of the pmos row lie high and
# nets of the nmos row low, so that the stubs of both rows can share columns. vss lies on the centre
# line, where it crosses the switch column between the two msb rows and passes no output.
TRACKS = {
    "VDD": 2500, "CAP_TOP": 2000, "TOP_GATE": 1500, "SAMPLE": 1000, "GATE": 500, "VSS": 0,
    "VIN": -500, "HOLD": -1000, "DISCHARGE": -1500, "CAP_BOTTOM": -2000,
}
NMOS_TOP = -2700
PMOS_BOTTOM = 3200

# (name, model, w in um, drain, gate, source), left to right
NMOS_ROW = [
    ("XHOLDN", "nmos", 0.3, "HOLD", "SAMPLE", "VSS"),
    ("XGROUND", "nmos", 3, "CAP_BOTTOM", "HOLD", "VSS"),
    ("XASSIST", "nmos", 1, "CAP_BOTTOM", "SAMPLE", "VIN"),
    ("XINPUT", "nmos", 1, "CAP_BOTTOM", "GATE", "VIN"),
    ("XKICK", "nmos", 0.5, "TOP_GATE", "SAMPLE", "CAP_BOTTOM"),
    ("XFOLLOW", "nmos", 0.5, "TOP_GATE", "GATE", "CAP_BOTTOM"),
    ("XCASCODE", "nmos", 2, "GATE", "VDD", "DISCHARGE"),
    ("XDISCHARGE", "nmos", 1, "DISCHARGE", "HOLD", "VSS"),
]
PMOS_WELLS = {
    "VDD": [
        ("XHOLDP", "pmos", 0.6, "HOLD", "SAMPLE", "VDD"),
        ("XRELEASE", "pmos", 0.5, "TOP_GATE", "SAMPLE", "VDD"),
        ("XPRESET", "pmos", 0.3, "DISCHARGE", "HOLD", "VDD"),
    ],
    "CAP_TOP": [
        ("XCHARGE", "pmos", 0.5, "CAP_TOP", "GATE", "VDD"),
        ("XCONNECT", "pmos", 2, "GATE", "TOP_GATE", "CAP_TOP"),
    ],
}

# sampling switches, w in um and fingers; 1.2 um fingers keep every big switch one row high
SWITCHES = [(8, 19.2, 16), (7, 9.6, 8), (6, 4.8, 4), (5, 2.4, 2), (4, 1.2, 1), (3, 0.6, 1), (2, 0.3, 1),
            (1, 0.15, 1), (0, 0.15, 1)]


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("bootstrap_switch")
        self.nets = defaultdict(lambda: defaultdict(db.Region))
        self.stubs = []

    def box(self, layer, left, bottom, right, top, net=None):
        shape = db.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
        self.top.shapes(self.layout.layer(*layer)).insert(shape)
        if net:
            self.nets[net][layer].insert(shape)

    def square(self, layer, x, y, half, net=None):
        self.box(layer, x - half, y - half, x + half, y + half, net)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(layer[0], TEXT)).insert(db.Text(text, db.Trans(x, y)))

    def via(self, lower, cut, upper, x, y, net=None):
        self.square(lower, x, y, VIA_PAD // 2, net)
        self.square(cut, x, y, VIA // 2, net)
        self.square(upper, x, y, VIA_PAD // 2, net)

    def free(self, x, y_from, y_to):
        """True where a stub from y_from to y_to keeps its spacing to every stub drawn."""
        low, high = sorted((y_from, y_to))
        return not any(abs(other - x) < STUB + 260 and bottom < high + 400 and low - 400 < top
                       for other, bottom, top, _ in self.stubs)

    def stub(self, x, y_from, y_to, net):
        """Metal2 from a via1 at y_from to a via2 on the net's track at y_to."""
        assert self.free(x, y_from, y_to), f"the stub of {net} at {x} runs beside another"
        low, high = sorted((y_from, y_to))
        self.stubs.append((x, low, high, net))
        self.box(METAL2, x - STUB // 2, low - PAD // 2, x + STUB // 2, high + PAD // 2, net)
        self.square(VIA2, x, y_to, VIA // 2, net)
        self.box(METAL3, x - PAD // 2, y_to - TRACK // 2, x + PAD // 2, y_to + TRACK // 2, net)


class Device:
    """A kit transistor placed with its active area's lower left corner at the origin of trans.

    The gate fingers are joined by a poly bar below the active area, contacted left of it.
    """

    cells = {}

    def __init__(self, drawing, model, width, fingers, trans=None):
        self.drawing, self.trans = drawing, trans
        key = (model, width, fingers)
        if key not in Device.cells:
            Device.cells[key] = self.measure(drawing.layout, model, width, fingers)
        self.cell, self.columns, self.fingers, self.left, self.right = Device.cells[key]
        self.column_top = max(column.top for column in self.columns)
        self.poly_bottom = min(finger.bottom for finger in self.fingers)
        self.gate_x = self.left - GATE_OFFSET
        self.gate_y = self.poly_bottom - POLY_PAD // 2 + 10
        if trans:
            drawing.top.insert(db.CellInstArray(self.cell.cell_index(), trans))

    @staticmethod
    def measure(layout, model, width, fingers):
        params = {"w": f"{width:g}u", "l": "0.13u", "ng": str(fingers)}
        cell = layout.create_cell(model, "SG13_dev", params)

        def shapes(layer):
            region = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
            return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: box.left)

        activ = db.Region(cell.begin_shapes_rec(layout.layer(*ACTIV))).bbox()
        return cell, shapes(METAL1), shapes(GATPOLY), activ.left, activ.right

    def point(self, x, y):
        return self.trans * db.Point(x, y)

    def box(self, layer, left, bottom, right, top, net=None):
        box = self.trans * db.Box(left, bottom, right, top)
        self.drawing.box(layer, box.left, box.bottom, box.right, box.top, net)

    def gate(self, net):
        """Poly bar and contact; returns the contact's place, which also carries a via1."""
        x, y = self.gate_x, self.gate_y
        half = POLY_PAD // 2
        self.box(GATPOLY, x - half, y - half, self.fingers[-1].right, y + half, net)
        self.box(CONT, x - CONT_SIZE // 2, y - CONT_SIZE // 2, x + CONT_SIZE // 2, y + CONT_SIZE // 2, net)
        self.box(METAL1, x - GATE_PAD // 2, y - GATE_PAD // 2, x + GATE_PAD // 2, y + GATE_PAD // 2, net)
        return self.point(x, y)

    def column_via(self, index, y, net):
        """Via1 from a source or drain column to metal2 at height y of the device."""
        x = self.columns[index].center().x
        self.box(METAL1, x - COLUMN_PAD // 2, y - PAD // 2, x + COLUMN_PAD // 2, y + PAD // 2, net)
        self.box(VIA1, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2, net)
        self.box(METAL2, x - STUB // 2, y - PAD // 2, x + STUB // 2, y + PAD // 2, net)
        return self.point(x, y)

    def terminals(self):
        """Columns by terminal: the kit's cell starts with a source and alternates."""
        return {"S": range(0, len(self.columns), 2), "D": range(1, len(self.columns), 2)}


def tap(drawing, left, bottom, right, top, kind, net):
    """Substrate (p) or well (n) tie: active area, contacts on a grid, metal1."""
    drawing.box(ACTIV, left, bottom, right, top, net)
    drawing.box(METAL1, left, bottom, right, top, net)
    if kind == "p":
        drawing.box(PSD, left - PSD_OVER, bottom - PSD_OVER, right + PSD_OVER, top + PSD_OVER)
    along_x = right - left > top - bottom
    centre = db.Box(left, bottom, right, top).center()
    length = (right - left) if along_x else (top - bottom)
    steps = (length - CONT_SIZE - 200) // CONT_PITCH
    for step in range(steps + 1):
        at = step * CONT_PITCH - steps * CONT_PITCH // 2
        x, y = (centre.x + at, centre.y) if along_x else (centre.x, centre.y + at)
        drawing.square(CONT, x, y, CONT_SIZE // 2, net)


def booster_place(width, x, mirrored):
    """The device with its gate stub at x, nmos below the channel, pmos above it upside down."""
    height = round(width * 1000)
    if mirrored:
        return db.Trans(db.Trans.M0, x + GATE_OFFSET, PMOS_BOTTOM + height)
    return db.Trans(x + GATE_OFFSET, NMOS_TOP - height)


def draw_booster_row(drawing, devices, x, mirrored):
    """One row of the booster, each terminal on a metal2 stub to its track in the channel.

    A device moves right until none of its stubs runs beside a stub of the other row.
    """
    placed = []
    for _, model, width, drain, gate, source in devices:
        probe = Device(drawing, model, width, 1)
        while True:
            trans = booster_place(width, x, mirrored)
            pad_y = probe.column_top - PAD // 2
            wanted = [(x, (trans * db.Point(0, probe.gate_y)).y, TRACKS[gate])]
            for terminal, net in (("S", source), ("D", drain)):
                for index in probe.terminals()[terminal]:
                    spot = trans * db.Point(probe.columns[index].center().x, pad_y)
                    wanted.append((spot.x, spot.y, TRACKS[net]))
            if all(drawing.free(*stub) for stub in wanted):
                break
            x += 100
        device = Device(drawing, model, width, 1, trans)
        contact = device.gate(gate)
        drawing.square(VIA1, contact.x, contact.y, VIA // 2, gate)
        drawing.stub(contact.x, contact.y, TRACKS[gate], gate)
        for terminal, net in (("S", source), ("D", drain)):
            for index in device.terminals()[terminal]:
                spot = device.column_via(index, device.column_top - PAD // 2, net)
                drawing.stub(spot.x, spot.y, TRACKS[net], net)
        placed.append(device)
        x = trans.disp.x + device.right + SLOT_GAP
    return placed, x


def tie_stub(drawing, left, y, net):
    """A stub from a tie's metal1 at y to its net's track, at the first free place right of left."""
    x = left
    while not drawing.free(x, y, TRACKS[net]):
        x += 100
    drawing.square(VIA1, x, y, VIA // 2, net)
    drawing.stub(x, y, TRACKS[net], net)
    return x


def draw_booster(drawing, start):
    """Both rows, their ties and wells; returns the right edge."""
    nmos, right = draw_booster_row(drawing, NMOS_ROW, start, False)
    lowest = min(device.trans.disp.y + device.gate_y for device in nmos) - GATE_PAD // 2 - 250
    tie = tie_stub(drawing, right - SLOT_GAP, lowest - TAP_WIDTH // 2, "VSS")
    right = tie + STUB + SLOT_GAP
    tap(drawing, start, lowest - TAP_WIDTH, right, lowest, "p", "VSS")

    # each well's tie stub goes in first, so that the devices leave room for it
    x = start
    for well, devices in PMOS_WELLS.items():
        tie_y = max(PMOS_BOTTOM + round(width * 1000) - Device(drawing, model, width, 1).gate_y
                    for _, model, width, _, _, _ in devices) + PAD + 200
        tie = tie_stub(drawing, x + STUB, tie_y + NTAP_WIDTH // 2, well)
        placed, end = draw_booster_row(drawing, devices, tie + STUB + SLOT_GAP, True)
        tap(drawing, x, tie_y, end, tie_y + NTAP_WIDTH, "n", well)
        drawing.box(NWELL, x - WELL_OVER, PMOS_BOTTOM - 2 * WELL_OVER, end + WELL_OVER, tie_y + NTAP_WIDTH + WELL_OVER)
        x = end + WELL_GAP
    return max(right, x - WELL_GAP + WELL_OVER)


def draw_tracks(drawing, reach):
    """Metal3 tracks over all stubs of each net, stretched to the places in reach."""
    for net, y in TRACKS.items():
        xs = [x for x, _, _, name in drawing.stubs if name == net] + reach.get(net, [])
        drawing.box(METAL3, min(xs) - PAD // 2, y - TRACK // 2, max(xs) + PAD // 2, y + TRACK // 2, net)


def draw_capacitor(drawing, right):
    """Booster capacitor with its mim's right edge at right; metal5 tab to cap_bottom, topmetal1 tab to cap_top."""
    cell = drawing.layout.create_cell("cmim", "SG13_dev", {"w": "22u", "l": "22u"})
    drawing.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(right - BOOST_SIDE, -BOOST_SIDE // 2)))

    # vias stay at least 1.8 um from the mim, beyond the kit's Magic rule MIM.i
    bottom_y, top_y = TRACKS["CAP_BOTTOM"], TRACKS["CAP_TOP"]
    bottom_x = right + 1800
    drawing.box(METAL5, right, bottom_y - 300, bottom_x + 300, bottom_y + 300, "CAP_BOTTOM")
    drawing.via(METAL4, VIA4, METAL5, bottom_x, bottom_y, "CAP_BOTTOM")
    drawing.via(METAL3, VIA3, METAL4, bottom_x, bottom_y, "CAP_BOTTOM")

    top_x = right + 2800
    drawing.box(TOPMETAL1, right - 1000, top_y - 820, top_x + 820, top_y + 820, "CAP_TOP")
    drawing.square(TOPVIA1, top_x, top_y, 210, "CAP_TOP")
    drawing.square(METAL5, top_x, top_y, 360, "CAP_TOP")
    drawing.via(METAL4, VIA4, METAL5, top_x, top_y, "CAP_TOP")
    drawing.via(METAL3, VIA3, METAL4, top_x, top_y, "CAP_TOP")
    return {"CAP_BOTTOM": [bottom_x], "CAP_TOP": [top_x]}, top_x + 820


def row_places(drawing):
    """Orientation and height of each switch row of bank B, from the centre line outwards.

    Every other row is upside down, so that rows face each other with gate to gate and source bar to
    source bar. A gate line beside a source bar would load the booster at every track start.
    """
    places, top = {}, 125 - ROW_GAP
    for row, (bit, width, fingers) in enumerate(SWITCHES):
        probe = Device(drawing, "nmos", width, fingers)
        low, high = probe.gate_y - GATE_PAD // 2, probe.column_top + BAR_GAP + BAR
        flipped = row % 2 == 1
        y = top + ROW_GAP + (high if flipped else -low)
        places[bit] = db.Trans(db.Trans.M0 if flipped else db.Trans.R0, 0, y)
        top = y - low if flipped else y + high
    return places


def draw_switches(drawing, left):
    """Sampling switches in rows, bank B above the centre line and bank A its mirror image below.

    Gates come from the left on metal1 to the gate spine, sources on a metal1 bar above each row to the
    input spine, and drains on metal2 to the right edge, where the outputs stand in the array's order.
    The rows end flush on the right, so that a small group's output carries no more wire than a big one's.
    """
    gate_spine = left + GATE_SPINE // 2
    vin_spine = gate_spine + 900
    row_right = vin_spine + 600 + GATE_OFFSET + Device(drawing, "nmos", *SWITCHES[0][1:]).right
    places = row_places(drawing)
    devices = {}
    for bank, mirror in (("B", db.Trans.R0), ("A", db.Trans.M0)):
        for bit, width, fingers in SWITCHES:
            x = row_right - Device(drawing, "nmos", width, fingers).right
            trans = db.Trans(mirror) * db.Trans(x, 0) * places[bit]
            devices[bank, bit] = Device(drawing, "nmos", width, fingers, trans)
    tap_left = row_right + 1000
    pin_x = tap_left + TAP_WIDTH + 800

    for (bank, bit), device in devices.items():
        net = f"{bank}{bit}"
        x = device.trans.disp.x
        device.gate("GATE")
        device.box(METAL1, gate_spine - x - GATE_SPINE // 2, device.gate_y - 130, device.gate_x, device.gate_y + 130, "GATE")
        spot = device.point(gate_spine - x, device.gate_y)
        drawing.square(VIA1, spot.x, spot.y, VIA // 2, "GATE")

        bar = device.column_top + BAR_GAP
        for index in device.terminals()["S"]:
            column = device.columns[index]
            device.box(METAL1, column.left, column.top, column.right, bar, "VIN")
        device.box(METAL1, vin_spine - x - PAD // 2, bar, device.columns[-1].right, bar + BAR, "VIN")
        spot = device.point(vin_spine - x, bar + BAR // 2)
        drawing.square(VIA1, spot.x, spot.y, VIA // 2, "VIN")

        middle = device.column_top // 2
        drains = [device.column_via(index, middle, net) for index in device.terminals()["D"]]
        device.box(METAL2, drains[0].x - x - STUB // 2, middle - 130, pin_x - x, middle + 130, net)
        drawing.label(METAL2, net, pin_x - 100, device.point(0, middle).y)

    top = max((device.trans * db.Box(0, device.gate_y - GATE_PAD // 2, 0, device.column_top + BAR_GAP + BAR)).top
              for device in devices.values())
    drawing.box(METAL2, gate_spine - GATE_SPINE // 2, -top, gate_spine + GATE_SPINE // 2, top, "GATE")
    drawing.box(METAL2, vin_spine - VIN_SPINE // 2, -top, vin_spine + VIN_SPINE // 2, top, "VIN")
    drawing.label(METAL2, "VIN", vin_spine, -top + 200)
    drawing.square(VIA2, gate_spine, TRACKS["GATE"], VIA // 2, "GATE")
    drawing.square(VIA2, vin_spine, TRACKS["VIN"], VIA // 2, "VIN")

    # substrate tie right of the rows, joined to the vss track on the centre line
    tap(drawing, tap_left, -top, tap_left + TAP_WIDTH, top, "p", "VSS")
    tie_x = tap_left + TAP_WIDTH // 2
    drawing.via(METAL1, VIA1, METAL2, tie_x, TRACKS["VSS"], "VSS")
    drawing.via(METAL2, VIA2, METAL3, tie_x, TRACKS["VSS"], "VSS")
    drawing.label(METAL1, "VSS", tie_x, top - 300)
    return {"GATE": [gate_spine], "VIN": [vin_spine], "VSS": [tie_x]}


def check_mirror(drawing):
    """Each A output must be its B output mirrored about the centre line."""
    flip = db.Trans(db.Trans.M0)
    for bit, _, _ in SWITCHES:
        a, b = drawing.nets[f"A{bit}"], drawing.nets[f"B{bit}"]
        for layer in set(a) | set(b):
            assert (a[layer].transformed(flip) ^ b[layer]).is_empty(), f"the outputs A{bit} and B{bit} differ on {layer}"


def draw():
    drawing = Drawing()
    reach, start = draw_capacitor(drawing, 0)
    booster_right = draw_booster(drawing, start + 600)
    reach.update(draw_switches(drawing, booster_right + 600))
    draw_tracks(drawing, reach)
    for net in ("SAMPLE", "VDD"):
        drawing.label(METAL3, net, min(x for x, _, _, name in drawing.stubs if name == net), TRACKS[net])
    check_mirror(drawing)
    return drawing.layout


def main(gds, png=None):
    write(draw(), gds, png, (900, 600))


if __name__ == "__main__":
    main(globals()["gds"], globals().get("png"))
