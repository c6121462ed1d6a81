import os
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
VIA_PAD = 290
PAD_LENGTH = 340
MIN_LENGTH = 720
CONT_SIZE = 160
POLY_PAD = 300
GATE_RISE = 380
STRIP_VIA = 125
WIRE = 200
END = VIA // 2 + 50
UNIT_GAP = 600
TAP_WIDTH = 300
TAP_HEIGHT = 800
TRACK_PITCH = 440
BAND_MARGIN = 300
ROW_FOOT = 200
SPINE_PITCH = 480
SPINE_START = 700
SHARED_CLEAR = 150
WELL_OVER = 400
PSD_OVER = 180
PSD_RISE = 300

# capacitors: MIM gap wide enough for the 1.64 um topmetal1 spacing of the plate feeds
MIM_GAP = 2000
PLATE_OVER = 600
TM1_WIDTH = 1640
TV1 = 420
FEED_PAD_HALF = 450
FEED_Y = 1000
FEED_SPACE = 700
MIM_REACH = 1000

MIRRORED = {"INP": "INN", "INTP": "INTN", "SLOWCAPP": "SLOWCAPN", "XP": "XN", "LATP": "LATN",
            "SETB": "RESETB", "OUTP": "OUTN", "HOLDP": "HOLDN", "STOP1": "STOP2"}
MIRRORED.update({n: p for p, n in MIRRORED.items()})
ORDER = ["VDD", "VSS", "CLK", "CLKB", "FAST", "SLOW", "TAIL", "TAILLOW", "FASTTAIL", "LATCHTAIL", "INP", "INN",
         "INTP", "INTN", "SLOWCAPP", "SLOWCAPN", "XP", "XN", "LATP", "LATN", "SETB", "RESETB", "OUTP", "OUTN",
         "HOLDP", "HOLDN", "STOP1", "STOP2"]
# nets whose spines keep a free column on either side
QUIET = {"INTP", "INTN", "XP", "XN", "LATP", "LATN"}
PORTS = ["INP", "INN", "CLK", "FAST", "OUTP", "OUTN", "VDD", "VSS"]


def mirrored(net):
    return MIRRORED.get(net, net)


def mos(kind, w, l, outer, gate, inner):
    return {"kind": kind, "w": w, "l": l, "nets": (outer, gate, inner)}


def nmos(w, l, outer, gate, inner):
    return mos("nmos", w, l, outer, gate, inner)


def pmos(w, l, outer, gate, inner):
    return mos("pmos", w, l, outer, gate, inner)


def tap(kind, rail):
    return {"kind": kind, "nets": (rail, None, None)}


def dummy(kind, w, l):
    rail = "VDD" if kind == "pmos" else "VSS"
    return mos(kind, w, l, rail, rail, rail)


NTAP = tap("ntap", "VDD")
PTAP = tap("ptap", "VSS")

# Rows from the top, each given as its left half from the centre outwards as (outer strip, gate, inner strip).
# The right half is the left half mirrored with the P and N nets exchanged. A centre group sits on the axis
# as drawn, left to right. The paired devices are split into two halves in two rows, so that each pair
# forms a cross quad with a dummy at both ends, and its mirror image is the pair itself. The rows that
# touch the integration nodes sit next to the capacitors.
ROWS = [
    # input quad, 3 um halves of the two-finger devices
    {"left": [nmos("3u", "1.2u", "TAIL", "INP", "INTP"), dummy("nmos", "3u", "1.2u"), PTAP]},
    {"left": [nmos("3u", "1.2u", "TAIL", "INN", "INTN"), dummy("nmos", "3u", "1.2u"), PTAP]},
    # clock and mode inverters in halves, so that no row but the tail's has a device on the axis
    {"left": [nmos("0.25u", "0.13u", "VSS", "CLK", "CLKB"),
              nmos("0.15u", "0.13u", "VSS", "FAST", "SLOW"),
              nmos("0.5u", "0.13u", "SLOWCAPP", "SLOW", "INTP"), PTAP]},
    {"left": [pmos("1u", "0.13u", "VDD", "CLKB", "LATCHTAIL"),
              pmos("0.5u", "0.13u", "VDD", "CLK", "INTP"),
              pmos("1u", "0.13u", "SLOWCAPP", "FAST", "INTP"),
              pmos("0.3u", "0.13u", "VDD", "SLOW", "SLOWCAPP"), NTAP]},
    # latch input quad, 1.5 um halves
    {"left": [pmos("1.5u", "0.3u", "XP", "INTP", "LATCHTAIL"), dummy("pmos", "1.5u", "0.3u"), NTAP]},
    {"left": [pmos("1.5u", "0.3u", "XN", "INTN", "LATCHTAIL"), dummy("pmos", "1.5u", "0.3u"), NTAP]},
    # cross-coupled pmos quad
    {"left": [pmos("0.5u", "0.2u", "XP", "LATN", "LATP"), dummy("pmos", "0.5u", "0.2u"), NTAP]},
    {"left": [pmos("0.5u", "0.2u", "XN", "LATP", "LATN"), dummy("pmos", "0.5u", "0.2u"), NTAP]},
    {"left": [pmos("0.5u", "0.13u", "VDD", "CLK", "CLKB"),
              pmos("0.3u", "0.13u", "VDD", "FAST", "SLOW"),
              pmos("1u", "0.13u", "VDD", "LATP", "SETB"),
              pmos("0.6u", "0.13u", "VDD", "SETB", "OUTP"),
              pmos("0.6u", "0.13u", "OUTP", "OUTN", "VDD"), NTAP]},
    # cross-coupled nmos quad
    {"left": [nmos("0.5u", "0.25u", "VSS", "LATN", "LATP"), dummy("nmos", "0.5u", "0.25u"), PTAP]},
    {"left": [nmos("0.5u", "0.25u", "VSS", "LATP", "LATN"), dummy("nmos", "0.5u", "0.25u"), PTAP]},
    {"left": [nmos("0.3u", "0.13u", "VSS", "CLKB", "LATP"),
              nmos("0.3u", "0.13u", "VSS", "CLKB", "XP"),
              nmos("0.15u", "0.3u", "VSS", "LATP", "SETB"),
              nmos("0.6u", "0.13u", "OUTP", "SETB", "HOLDP"),
              nmos("0.6u", "0.13u", "HOLDP", "OUTN", "VSS"), PTAP]},
    # Tail section, last and away from the integration nodes since its devices sit on the axis unmirrored.
    # A device added here goes into the centre group, which widens the row about the axis.
    {"centre": [nmos("0.5u", "0.13u", "TAILLOW", "FAST", "FASTTAIL"),
                nmos("0.3u", "3u", "FASTTAIL", "CLK", "TAIL"),
                nmos("0.15u", "4u", "TAIL", "CLK", "TAILLOW"),
                nmos("0.3u", "0.13u", "TAILLOW", "CLKB", "VSS")],
     "left": [nmos("2u", "0.13u", "STOP1", "SETB", "TAILLOW"),
              nmos("2u", "0.13u", "VSS", "RESETB", "STOP1"), PTAP]},
]

# capacitors from the centre outwards, (MIM side in nm, net of the top plate on the left)
CAPACITORS = [(4000, "INTP"), (6000, "SLOWCAPP")]


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("comparator")
        if db.Library.library_by_name("SG13_dev") is None:
            load_library()
        self.pcells = {}
        self.wires = defaultdict(lambda: defaultdict(db.Region))

    def box(self, layer, left, bottom, right, top, net=None):
        shape = db.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
        self.top.shapes(self.layout.layer(*layer)).insert(shape)
        if net:
            self.wires[layer][net].insert(shape)

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(layer[0], TEXT)).insert(db.Text(text, db.Trans(x, y)))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.pcells[key]

    def place(self, cell, x, y, mirror=False):
        trans = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, x, y)
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))

    def extent(self, cell, layer):
        return db.Region(cell.begin_shapes_rec(self.layout.layer(*layer))).bbox()


def load_library():
    """Load the kit's PCells when KLayout was started without the kit's KLAYOUT_PATH."""
    base = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
    sys.path += [str(base), str(base / "pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401


class Unit:
    """A device or tie of a row: its two strips are reached from the band below, its gate from the band above."""

    def __init__(self, drawing, spec, mirror):
        self.kind, self.mirror = spec["kind"], mirror
        outer, gate, inner = spec["nets"]
        self.nets = (outer, gate, inner)
        if mirror and gate:
            self.nets = (mirrored(inner), mirrored(gate), mirrored(outer))
        if self.kind in ("nmos", "pmos"):
            self.cell = drawing.pcell(self.kind, w=spec["w"], l=spec["l"])
            activ = drawing.extent(self.cell, ACTIV)
            self.width, self.height = activ.width(), activ.height()
            strips = sorted(self.cell.shapes(drawing.layout.layer(*METAL1)).each(), key=lambda s: s.bbox().left)
            self.strips = [strips[0].bbox().center().x, strips[-1].bbox().center().x]
            self.strip_y = min(s.bbox().bottom for s in strips) + STRIP_VIA
            poly = drawing.extent(self.cell, GATPOLY)
            self.poly = (poly.left, poly.right, poly.top)
        else:
            self.width, self.height = TAP_WIDTH, TAP_HEIGHT
            self.strips, self.strip_y = [TAP_WIDTH // 2], STRIP_VIA

    def local(self, x):
        return self.width - x if self.mirror else x

    def terminals(self, left, bottom):
        """(side, net, x, y) of each terminal; side is the band that it reaches."""
        if self.kind not in ("nmos", "pmos"):
            return [("below", self.nets[0], left + TAP_WIDTH // 2, bottom + self.strip_y)]
        strips = sorted(left + self.local(x) for x in self.strips)
        gate = left + self.local((self.poly[0] + self.poly[1]) // 2)
        y = bottom + self.strip_y
        return [("below", self.nets[0], strips[0], y), ("below", self.nets[2], strips[1], y),
                ("above", self.nets[1], gate, bottom + self.height + GATE_RISE)]

    def draw(self, drawing, left, bottom):
        if self.kind not in ("nmos", "pmos"):
            self.draw_tap(drawing, left, bottom)
            return
        drawing.place(self.cell, left + (self.width if self.mirror else 0), bottom, self.mirror)
        *strips, gate = self.terminals(left, bottom)
        for _, _, x, y in strips:
            self.via_pad(drawing, x, y)
        _, _, x, y = gate
        length = self.poly[1] - self.poly[0]
        drawing.box(GATPOLY, x - length // 2, bottom + self.poly[2] - 10, x + length - length // 2, y)
        half = max(POLY_PAD, length) // 2
        drawing.box(GATPOLY, x - half, y - POLY_PAD // 2, x + half, y + POLY_PAD // 2)
        drawing.square(CONT, x, y, CONT_SIZE // 2)
        self.via_pad(drawing, x, y)

    @staticmethod
    def via_pad(drawing, x, y):
        drawing.box(METAL1, x - VIA_PAD // 2, y - PAD_LENGTH // 2, x + VIA_PAD // 2, y + PAD_LENGTH // 2)
        drawing.square(VIA1, x, y, VIA // 2)

    def draw_tap(self, drawing, left, bottom):
        right, top, x = left + self.width, bottom + self.height, left + TAP_WIDTH // 2
        drawing.box(ACTIV, left, bottom, right, top)
        if self.kind == "ptap":
            drawing.box(PSD, left - 30, bottom - 30, right + 30, top + 30)
        for y in range(bottom + 70, top - CONT_SIZE - 69, 340):
            drawing.box(CONT, x - CONT_SIZE // 2, y, x + CONT_SIZE // 2, y + CONT_SIZE)
        drawing.box(METAL1, x - VIA_PAD // 2, bottom + self.strip_y - PAD_LENGTH // 2, x + VIA_PAD // 2, top)
        drawing.square(VIA1, x, bottom + self.strip_y, VIA // 2)

    @property
    def rise(self):
        """Height from the row's foot to the top of the gate pad."""
        return self.height + (GATE_RISE + POLY_PAD // 2 if self.kind in ("nmos", "pmos") else 0)


def build_row(drawing, spec):
    """Units of a row with their left edges, the centre group first, then the halves from the axis outwards."""
    centre = [Unit(drawing, unit, False) for unit in spec.get("centre", [])]
    placed = []
    width = sum(unit.width for unit in centre) + UNIT_GAP * (len(centre) - 1)
    x = -(width // 2)
    for unit in centre:
        placed.append((unit, x))
        x += unit.width + UNIT_GAP
    x = -(width // 2) - UNIT_GAP if centre else -(UNIT_GAP // 2)
    for unit in spec["left"]:
        left, right = Unit(drawing, unit, False), Unit(drawing, unit, True)
        x -= left.width
        placed += [(left, x), (right, -x - right.width)]
        x -= UNIT_GAP
    return placed


class Band:
    """Metal3 tracks beside a row, one for each net, reached by metal2 stubs from the row.

    A P net and its N net share a track when each stays on its own side of the axis.
    """

    def __init__(self):
        self.stubs = defaultdict(list)
        self.tracks = {}
        self.shields = []
        self.partners = {}

    def assign(self, top, crossings):
        groups, crossing, done = [], [], set()
        for net in sorted(self.stubs, key=ORDER.index):
            if net in done:
                continue
            partner = mirrored(net)
            paired = partner != net and partner in self.stubs
            xs = [x for x, _ in self.stubs[net]]
            apart = paired and max(xs) < -SHARED_CLEAR - END and \
                min(x for x, _ in self.stubs[partner]) > SHARED_CLEAR + END
            if apart:
                groups.append([net, partner])
            elif paired:
                crossings[net] += 1
                crossing.append((net, partner) if crossings[net] % 2 else (partner, net))
            else:
                groups.append([net])
            done.update([net, partner] if paired else [net])

        # A pair that crosses the axis takes two tracks, the upper one going to P and N by turns. Around
        # the offset-critical nets a rail track lies on either side of each, spanning all of them, so
        # that P and N see the same neighbours.
        rail = "VDD" if "VDD" in self.stubs else "VSS"
        shielded = False
        for pair in crossing:
            self.partners.update({pair[0]: pair[1], pair[1]: pair[0]})
            if pair[0] in QUIET:
                groups += [[pair[0]], ["shield"], [pair[1]], ["shield"]]
                shielded = True
            else:
                groups += [[pair[0]], [pair[1]]]
        if shielded:
            first = next(index for index, group in enumerate(groups) if group[0] in QUIET and group[0] in self.partners)
            groups.insert(first, ["shield"])
        for index, group in enumerate(groups):
            y = top - BAND_MARGIN - index * TRACK_PITCH
            for net in group:
                if net == "shield":
                    self.shields.append((rail, y))
                else:
                    self.tracks[net] = y
        return top - 2 * BAND_MARGIN - max(0, len(groups) - 1) * TRACK_PITCH


def floorplan(drawing):
    """Rows from y = 0 downwards, each between its gate band above and its strip band below."""
    rows, bands, y = [], [], 0
    crossings = defaultdict(int)
    for spec in ROWS:
        placed = build_row(drawing, spec)
        above, below = Band(), Band()
        for unit, left in placed:
            for side, net, x, rise in unit.terminals(left, 0):
                (above if side == "above" else below).stubs[net].append((x, rise))
        bottom = above.assign(y, crossings) - max(unit.rise for unit, _ in placed)
        for band in (above, below):
            for net, stubs in band.stubs.items():
                band.stubs[net] = [(x, bottom + rise) for x, rise in stubs]
        y = below.assign(bottom - ROW_FOOT, crossings)
        rows.append((placed, bottom))
        bands += [above, below]
    return rows, bands, y


def spines_for(bands, feeds):
    """Metal4 spine columns of the nets that reach more than one band.

    A P net's column is on the left and its N net's is the mirror; a net of both sides gets a column
    on each side. The capacitor feeds fix the columns of their nets.
    """
    ranges = defaultdict(list)
    for band in bands:
        for net, y in band.tracks.items():
            ranges[net].append(y)
        for rail, y in band.shields:
            ranges[rail].append(y)
    for net, (_, y) in feeds.items():
        ranges[net].append(y)
    taken = [(x, min(ranges[net]), max(ranges[net]), net) for net, (x, _) in feeds.items()]
    spines = {net: [x] for net, (x, _) in feeds.items()}

    def free(x, low, high, net):
        for other, bottom, top, owner in taken:
            apart = SPINE_PITCH * (2 if {net, owner} & QUIET else 1)
            if abs(x - other) < apart and high + apart >= bottom and low - apart <= top:
                return False
        return True

    # the offset-critical nets take the columns nearest the axis, where their devices are
    for net in sorted(ORDER, key=lambda net: net not in QUIET):
        partner = mirrored(net)
        if net in spines or partner in spines or len(ranges[net]) < 2:
            continue
        low, high = min(ranges[net] + ranges[partner]), max(ranges[net] + ranges[partner])
        x = SPINE_START
        while not (free(-x, low, high, net) and free(x, low, high, net)):
            x += SPINE_PITCH
        if partner == net:
            spines[net] = [-x, x]
            taken += [(-x, low, high, net), (x, low, high, net)]
        else:
            spines[net], spines[partner] = [-x], [x]
            taken += [(-x, low, high, net), (x, low, high, partner)]
    return spines, ranges


def draw_capacitors(drawing):
    """MIM capacitors in a row above the devices, on one metal5 bottom plate at VSS.

    Each top plate drops through a topmetal1 strip and topvia1 to a metal5 pad below the plate, where
    the metal4 spine of its net starts. The VSS spine starts from a tab of the plate on the axis.
    """
    feeds = {}
    plate_bottom = FEED_Y + FEED_PAD_HALF + FEED_SPACE
    mim_bottom = plate_bottom + PLATE_OVER
    x, outer, tallest = MIM_GAP // 2, 0, 0
    for side, net in CAPACITORS:
        cell = drawing.pcell("cmim", w=f"{side / 1000:g}u", l=f"{side / 1000:g}u")
        for left, name in ((-x - side, net), (x, mirrored(net))):
            drawing.place(cell, left, mim_bottom)
            centre = left + side // 2
            drawing.box(TOPMETAL1, centre - TM1_WIDTH // 2, FEED_Y - TM1_WIDTH // 2,
                        centre + TM1_WIDTH // 2, mim_bottom + MIM_REACH)
            drawing.square(METAL5, centre, FEED_Y, FEED_PAD_HALF)
            drawing.square(TOPVIA1, centre, FEED_Y, TV1 // 2)
            drawing.square(VIA4, centre, FEED_Y, VIA // 2)
            feeds[name] = (centre, FEED_Y)
        x += side + MIM_GAP
        outer, tallest = x - MIM_GAP + PLATE_OVER, max(tallest, side)
    drawing.box(METAL5, -outer, plate_bottom, outer, mim_bottom + tallest + PLATE_OVER)
    drawing.box(METAL5, -300, FEED_Y - 300, 300, plate_bottom)
    drawing.square(VIA4, 0, FEED_Y, VIA // 2)
    feeds["VSS"] = (0, FEED_Y)
    return feeds


def draw_wiring(drawing, bands, spines, ranges):
    for band in bands:
        for net, stubs in band.stubs.items():
            track = band.tracks[net]
            # stubs of a crossing pair all run to the farther of its two tracks, so both nets get the same metal2
            ends = [track, band.tracks.get(band.partners.get(net), track)]
            for x, y in stubs:
                end = min(ends) if y > track else max(ends)
                drawing.box(METAL2, x - WIRE // 2, min(y, end) - END, x + WIRE // 2, max(y, end) + END, net)
                drawing.square(VIA2, x, track, VIA // 2)
            xs = [x for x, _ in stubs] + spines.get(net, [])
            left, right = min(xs) - END, max(xs) + END
            if right - left < MIN_LENGTH:
                left, right = (right - MIN_LENGTH, right) if right < 0 else (left, left + MIN_LENGTH)
            drawing.box(METAL3, left, track - WIRE // 2, right, track + WIRE // 2, net)
            for x in spines.get(net, []):
                drawing.square(VIA3, x, track, VIA // 2)
        crossing = [net for net in band.partners if net in QUIET]
        for rail, track in band.shields:
            xs = [x for net in crossing for x, _ in band.stubs[net]] + spines[rail]
            xs += [x for net in crossing for x in spines.get(net, [])]
            drawing.box(METAL3, min(xs) - END, track - WIRE // 2, max(xs) + END, track + WIRE // 2, rail)
            for x in spines[rail]:
                drawing.square(VIA3, x, track, VIA // 2)
    for net, xs in spines.items():
        span = ranges[net] + ranges[mirrored(net)]
        for x in xs:
            drawing.box(METAL4, x - WIRE // 2, min(span) - END, x + WIRE // 2, max(span) + END, net)


def draw_wells(drawing, rows):
    """One nwell over the pmos rows and their ties."""
    pmos = [(unit, left, bottom) for placed, bottom in rows for unit, left in placed if unit.kind in ("pmos", "ntap")]
    left = min(left for _, left, _ in pmos) - WELL_OVER
    right = max(left + unit.width for unit, left, _ in pmos) + WELL_OVER
    bottom = min(bottom for _, _, bottom in pmos) - WELL_OVER
    top = max(bottom + unit.rise for unit, _, bottom in pmos) + WELL_OVER
    drawing.box(NWELL, left, bottom, right, top)

    # pSD across each pmos row, since the devices' own pieces stand closer than the pSD spacing
    for placed, bottom in rows:
        devices = [(unit, left) for unit, left in placed if unit.kind == "pmos"]
        if devices:
            left = min(left for _, left in devices) - PSD_OVER
            right = max(left + unit.width for unit, left in devices) + PSD_OVER
            top = max(unit.height for unit, _ in devices) + PSD_RISE
            drawing.box(PSD, left, bottom - PSD_RISE, right, bottom + top)


def draw_labels(drawing, bands):
    """Each port is labelled on its first track, in the middle of its own stretch."""
    for net in PORTS:
        band = next(band for band in bands if net in band.tracks)
        xs = [x for x, _ in band.stubs[net]]
        drawing.label(METAL3, net, (min(xs) + max(xs)) // 2, band.tracks[net])


def check_wires(drawing):
    """Refuse wiring where two nets touch on one layer."""
    for layer, nets in drawing.wires.items():
        names = sorted(nets)
        for index, net in enumerate(names):
            for other in names[index + 1:]:
                touching = nets[net].merged().interacting(nets[other].merged())
                assert touching.is_empty(), f"{net} touches {other} on {layer} at {touching.bbox()}"


def draw():
    drawing = Drawing()
    rows, bands, _ = floorplan(drawing)
    for placed, bottom in rows:
        for unit, left in placed:
            unit.draw(drawing, left, bottom)
    feeds = draw_capacitors(drawing)
    spines, ranges = spines_for(bands, feeds)
    draw_wiring(drawing, bands, spines, ranges)
    draw_wells(drawing, rows)
    draw_labels(drawing, bands)
    check_wires(drawing)
    return drawing.layout


def main(gds, png=None):
    write(draw(), gds, png, (500, 900))


if __name__ == "__main__":
    main(globals()["gds"], globals().get("png"))
