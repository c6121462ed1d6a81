import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit_layers import (  # noqa: E402
    ACTIV, CONT, METAL1, METAL2, PSD, VIA1, VIA2, METAL3, MIM, VIA3, METAL4, VIA4, METAL5, TOPVIA1,
    TOPMETAL1, VMIM, TEXT, write,
)
from gen_cdac_half import COLUMNS, GROUPS, ROWS, group_net  # noqa: E402


# sizes in nm
PITCH = 3500
MIM_HALF = 600
VMIM_HALF = 210
PLATE_HALF = 1200
VIA = 190
CAP = 50
WIRE = 200
STUB_LENGTH = 600
PAD_LENGTH = 800
STRIP_HALF = 820
TOP_EDGE = 630
TM1_WIDTH = 1640
RING_OUTER = 2600
TV1_OFFSET = 1900
TV1_HALF = 210
TRUNK_GAP = 600
TRUNK_PITCH = 840
JOIN_GAP = 800
JOIN_PITCH = 1260
STRAP_ROWS = (1, 4, 7, 10, 13)
TAP_GAP = 500
TAP_WIDTH = 600
PSD_OVER = 100
CONT_SIZE = 160
CONT_PITCH = 500
PAD_HALF = 200
STRAP_HALF = 300

# The bottom-plate via sits in a tab at the plate corner, 0.81 um from the MIM, because a via
# closer to a MIM is refused by the kit's Magic rule MIM.i. Bank A uses a right corner, bank B a left
# one, lower for A and upper for B in the left half of a row and the other way round in the right half.
VIA_CORNER = 1270
TAB_INNER = 1000
TAB_OUTER = VIA_CORNER + VIA // 2 + CAP

# Long feeds of different groups never run side by side: a row holds one big group with its track
# under each bank's side of the plates, and the few other groups of a row sit near its ends with
# short tracks between. Every track lies under the plates, which shield it from the top plate.
WIDE_TRACK = 1050
NEAR_TRACK = 330

# The feeds of the small groups cross more exposed gaps per unit than those of the big groups, so
# each unit of A8, A7 and A6 carries a metal5 tab under its top-plate strip, reaching into the gap
# beside its plate (right for bank A, left for bank B) by the length that evens the wiring capacitance
# to TOP per unit. The lengths come from Magic's extraction of the whole array.
TRIM_HALF = 500
TRIM_REACH = {8: 430, 7: 310, 6: 300}

CENTRE_COLUMN = (COLUMNS - 1) / 2
CENTRE_ROW = (ROWS - 1) / 2
HALF_COLUMNS = COLUMNS // 2
LOWER_ROWS = ROWS // 2


def x_of(column):
    return round((column - CENTRE_COLUMN) * PITCH)


def y_of(row):
    return round((row - CENTRE_ROW) * PITCH)


def other(net):
    return ("B" if net[0] == "A" else "A") + net[1:]


# lower half; the upper half is the lower half turned by 180 degrees with the banks exchanged
# A group of four units or more sits in pairs about the vertical axis, with as many A as B units in
# each row, so its centroid is the array centre.
# The feeds of the right half of every row are then mirrored about the row's centre line. The turn
# alone puts every bank A feed below its row centre and every bank B feed above, so a shift of
# topmetal1 in y moves the bank sums apart. Mirrored this way, each bank has as many feeds above its
# row centres as below, and every gap between rows and both outer gaps meet feeds of both banks.
# Mirroring whole upper rows instead left both outer gaps to bank A and the sums 0.12 unit apart.


def alternating(group):
    """A row's sixteen pairs, from the row end inwards: two A pairs, two B pairs, and so on."""
    return [f"{'AB'[place // 2 % 2]}{group}" for place in range(HALF_COLUMNS)]


ROWS_OF_PAIRS = {
    0: alternating(8),
    1: alternating(7),
    2: alternating(8)[:3] + ["A4", "B4", "A4", "B4"] + alternating(8)[7:],
    3: alternating(8)[:3] + ["A3", "B3"] + alternating(8)[5:],
    4: alternating(7),
    5: alternating(8)[:3] + [None, None] + alternating(8)[5:],
    6: alternating(6),
    7: alternating(8)[:8] + alternating(5)[8:],
}

# The groups of one and two units hold columns 3, 4, 27 and 28 of row 5. With the two halves turned
# into each other this gives A2 at columns 3 and 27, A1 at 28 and A0 at 4, so bank A's centroid is
# still the array centre. The outer three columns are left to the big groups, because the ends of
# the top plate's strips change the coupling of those units.
END_ROW = 5
END_CELLS = {3: "A2", 4: "B2", COLUMNS - 5: "B0", COLUMNS - 4: "A1"}

TRACKS_OF_ROW = {
    0: {"A8": -WIDE_TRACK, "B8": WIDE_TRACK},
    1: {"A7": -WIDE_TRACK, "B7": WIDE_TRACK},
    2: {"A8": -WIDE_TRACK, "A4": -NEAR_TRACK, "B4": NEAR_TRACK, "B8": WIDE_TRACK},
    3: {"A8": -WIDE_TRACK, "A3": -NEAR_TRACK, "B3": NEAR_TRACK, "B8": WIDE_TRACK},
    4: {"A7": -WIDE_TRACK, "B7": WIDE_TRACK},
    5: {"A8": -WIDE_TRACK, "A2": -630, "A1": -210, "B0": 210, "B2": 630, "B8": WIDE_TRACK},
    6: {"A6": -WIDE_TRACK, "B6": WIDE_TRACK},
    7: {"A5": -WIDE_TRACK, "A8": -NEAR_TRACK, "B8": NEAR_TRACK, "B5": WIDE_TRACK},
}


def feed_side(net, column):
    """Side of the row centre line that holds a unit's via tab and track: -1 below, 1 above."""
    side = -1 if net[0] == "A" else 1
    return side if column < HALF_COLUMNS else -side


def pattern():
    """Net of each core cell (column, row), and the track of each net in each row (nm from the row centre).

    The tracks are those of the left half; the right half mirrors them.
    """
    cells, tracks = {}, {}
    for row, pairs in ROWS_OF_PAIRS.items():
        for column, net in enumerate(pairs):
            if net:
                cells[column, row] = cells[COLUMNS - 1 - column, row] = net
        tracks[row] = dict(TRACKS_OF_ROW[row])
    cells.update({(column, END_ROW): net for column, net in END_CELLS.items()})

    for (column, row), net in list(cells.items()):
        cells[COLUMNS - 1 - column, ROWS - 1 - row] = other(net)
    for row in range(LOWER_ROWS):
        tracks[ROWS - 1 - row] = {other(net): -y for net, y in tracks[row].items()}
    check_pattern(cells, tracks)
    return cells, tracks


def check_pattern(cells, tracks):
    """Refuse a pattern that breaks a rule of the array, before anything is drawn."""
    assert len(cells) == COLUMNS * ROWS
    for bank in "AB":
        for position, units in enumerate(GROUPS):
            net = group_net(bank, position)
            placed = [place for place, name in cells.items() if name == net]
            assert len(placed) == units, f"{net} has {len(placed)} units, not {units}"
            if units >= 4:
                assert sum(c - CENTRE_COLUMN for c, _ in placed) == 0, f"{net} is off centre in x"
                assert sum(r - CENTRE_ROW for _, r in placed) == 0, f"{net} is off centre in y"
        placed = [place for place, name in cells.items() if name[0] == bank]
        assert sum(c - CENTRE_COLUMN for c, _ in placed) == 0, f"bank {bank} is off centre in x"
        assert sum(r - CENTRE_ROW for _, r in placed) == 0, f"bank {bank} is off centre in y"
    for (column, row), net in cells.items():
        assert cells[COLUMNS - 1 - column, ROWS - 1 - row] == other(net)
    for row in range(ROWS):
        used = {net for (_, r), net in cells.items() if r == row}
        assert used == set(tracks[row]), f"row {row} has no track for {used ^ set(tracks[row])}"
        assert len(set(tracks[row].values())) == len(used), f"row {row} has a track twice"
        for net, y in tracks[row].items():
            assert y * feed_side(net, 0) > 0, f"the track of {net} in row {row} is not on its feeds' side"

    # feeds above and below the row centres
    sides = defaultdict(int)
    for (column, _), net in cells.items():
        sides[net, feed_side(net, column)] += 1
    for bank in "AB":
        above = sum(count for (net, side), count in sides.items() if net[0] == bank and side > 0)
        below = sum(count for (net, side), count in sides.items() if net[0] == bank and side < 0)
        assert above == below, f"bank {bank} has {above} feeds above its row centres and {below} below"
    for position in range(len(GROUPS)):
        a, b = group_net("A", position), group_net("B", position)
        assert sides[a, 1] == sides[b, 1], f"{a} and {b} have unlike numbers of feeds above their row centres"


def unmirror(row, side):
    """The transformation that takes a half row's feeds back to where the turn alone puts them."""
    return db.Trans() if side < 0 else db.Trans(db.Trans.M0, 0, 2 * y_of(row))


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("cdac_half")
        self.feeds = defaultdict(lambda: defaultdict(db.Region))

    def box(self, layer, left, bottom, right, top, net=None, frame=db.Trans()):
        shape = db.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
        self.top.shapes(self.layout.layer(*layer)).insert(shape)
        if net:
            self.feeds[net][layer].insert(shape.transformed(frame))

    def square(self, layer, x, y, half, net=None, frame=db.Trans()):
        self.box(layer, x - half, y - half, x + half, y + half, net, frame)

    def ring(self, layer, outer, inner):
        for polygon in (db.Region(db.Box(*outer)) - db.Region(db.Box(*inner))).each():
            self.top.shapes(self.layout.layer(*layer)).insert(polygon)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(layer[0], TEXT)).insert(db.Text(text, db.Trans(x, y)))


def unit(drawing, x, y):
    drawing.square(MIM, x, y, MIM_HALF)
    drawing.square(VMIM, x, y, VMIM_HALF)


def trunk_x(net, side):
    """Each group has a trunk on either side of the array, A8 and B8 nearest, then A7 and B7, and so on.

    The right side is the left side turned, so B's right trunk stands where A's left one would.
    """
    def left(name):
        order = 2 * (len(GROUPS) - 1 - int(name[1:])) + (name[0] == "B")
        return x_of(-1) - RING_OUTER - TRUNK_GAP - TRUNK_PITCH * order

    return left(net) if side < 0 else -left(other(net))


def join_y(net):
    """Bank A's two trunks of a group are joined below the array, bank B's above it."""
    y = y_of(-1) - RING_OUTER - JOIN_GAP - JOIN_PITCH * (len(GROUPS) - 1 - int(net[1:]))
    return y if net[0] == "A" else -y


def draw_core(drawing, cells, tracks):
    """Each unit reaches the track of its group in its row, which runs to the trunk on its own side."""
    reach = defaultdict(dict)
    for (column, row), net in sorted(cells.items()):
        x, y = x_of(column), y_of(row)
        unit(drawing, x, y)
        drawing.square(METAL5, x, y, PLATE_HALF)

        side = -1 if x < 0 else 1
        sign, vertical, frame = (1 if net[0] == "A" else -1), feed_side(net, column), unmirror(row, side)
        trim = TRIM_REACH.get(int(net[1:]))
        if trim:
            drawing.box(METAL5, x + sign * PLATE_HALF, y - TRIM_HALF, x + sign * (PLATE_HALF + trim), y + TRIM_HALF,
                        net, frame)

        via_x, via_y = x + sign * VIA_CORNER, y + vertical * VIA_CORNER
        drawing.box(METAL5, x + sign * TAB_INNER, y + vertical * TAB_INNER, x + sign * TAB_OUTER,
                    y + vertical * TAB_OUTER, net, frame)
        drawing.square(VIA4, via_x, via_y, VIA // 2, net, frame)

        # a stub to a near track is lengthened towards the row centre to the least metal4 area
        track = y - side * tracks[row][net]
        end = VIA // 2 + CAP
        low, high = min(via_y, track) - end, max(via_y, track) + end
        if high - low < STUB_LENGTH:
            low, high = (low, low + STUB_LENGTH) if via_y < y else (high - STUB_LENGTH, high)
        drawing.box(METAL4, via_x - end, low, via_x + end, high, net, frame)
        drawing.square(VIA3, via_x, track, VIA // 2, net, frame)
        inner = reach[row].get((net, side), via_x)
        reach[row][net, side] = min(inner, via_x) if side > 0 else max(inner, via_x)

    ends = defaultdict(list)
    for row, pieces in reach.items():
        for (net, side), inner in pieces.items():
            track, frame = y_of(row) - side * tracks[row][net], unmirror(row, side)
            x, end = trunk_x(net, side), VIA // 2 + CAP
            drawing.square(VIA3, x, track, VIA // 2, net, frame)
            drawing.box(METAL3, x + side * end, track - WIRE // 2, inner - side * end, track + WIRE // 2, net, frame)
            ends[net, side].append(track)
    return ends


def draw_trunks(drawing, ends):
    """Vertical metal4 trunks down (bank A) or up (bank B) to a metal3 join, which carries the port label.

    A group with units on one side only has one trunk, and its label sits at that trunk's foot.
    """
    end = VIA // 2 + CAP
    for bank in "AB":
        for position in range(len(GROUPS)):
            net = group_net(bank, position)
            join, sides = join_y(net), [side for side in (-1, 1) if ends[net, side]]
            for side in sides:
                x = trunk_x(net, side)
                far = max(ends[net, side]) if bank == "A" else min(ends[net, side])

                # each trunk reaches as far as its turned partner, whose last track the mirror may put on
                # the other side of its row centre, so both banks keep equal trunks
                partner = -(min(ends[other(net), -side]) if bank == "A" else max(ends[other(net), -side]))
                far = max(far, partner) if bank == "A" else min(far, partner)
                drawing.box(METAL4, x - WIRE // 2, join - (end if bank == "A" else -end),
                            x + WIRE // 2, far + (end if bank == "A" else -end), net)
                drawing.square(VIA3, x, join, VIA // 2, net)
            xs = sorted(trunk_x(net, side) for side in sides)
            reach = max(end, (PAD_LENGTH - (xs[-1] - xs[0])) // 2)
            drawing.box(METAL3, xs[0] - reach, join - WIRE // 2, xs[-1] + reach, join + WIRE // 2, net)
            drawing.label(METAL3, net, 0 if len(xs) > 1 else xs[0], join)


def draw_top_plate(drawing):
    """Topmetal1 strips along the rows, joined at both ends, so no topmetal1 lies over the gaps between rows."""
    left, right = x_of(0) - TOP_EDGE, x_of(COLUMNS - 1) + TOP_EDGE
    for row in range(ROWS):
        drawing.box(TOPMETAL1, left, y_of(row) - STRIP_HALF, right, y_of(row) + STRIP_HALF)
    bottom, top = y_of(0) - STRIP_HALF, y_of(ROWS - 1) + STRIP_HALF
    drawing.box(TOPMETAL1, left, bottom, left + TM1_WIDTH, top)
    drawing.box(TOPMETAL1, right - TM1_WIDTH, bottom, right, top)
    drawing.label(TOPMETAL1, "TOP", 0, y_of(LOWER_ROWS - 1))


def draw_dummies(drawing):
    """Dummy ring with both plates on vss: one metal5 band, one topmetal1 ring, joined by topvia1."""
    left, right, bottom, top = x_of(-1), x_of(COLUMNS), y_of(-1), y_of(ROWS)
    for column in range(-1, COLUMNS + 1):
        for row in range(-1, ROWS + 1):
            if column in (-1, COLUMNS) or row in (-1, ROWS):
                unit(drawing, x_of(column), y_of(row))
    outer = (left - RING_OUTER, bottom - RING_OUTER, right + RING_OUTER, top + RING_OUTER)
    drawing.ring(METAL5, outer, (left + PLATE_HALF, bottom + PLATE_HALF, right - PLATE_HALF, top - PLATE_HALF))
    drawing.ring(TOPMETAL1, outer, (left + TOP_EDGE, bottom + TOP_EDGE, right - TOP_EDGE, top - TOP_EDGE))
    for column in range(-1, COLUMNS + 1):
        drawing.square(TOPVIA1, x_of(column), bottom - TV1_OFFSET, TV1_HALF)
        drawing.square(TOPVIA1, x_of(column), top + TV1_OFFSET, TV1_HALF)
    for row in range(-1, ROWS + 1):
        drawing.square(TOPVIA1, left - TV1_OFFSET, y_of(row), TV1_HALF)
        drawing.square(TOPVIA1, right + TV1_OFFSET, y_of(row), TV1_HALF)
    return outer


def draw_ties(drawing, band):
    """Substrate tie ring around the array, its trunks and joins, tied to the dummy band at both sides."""
    side = -trunk_x("B0", -1) + WIRE // 2 + TAP_GAP
    height = -join_y("A0") + WIRE // 2 + TAP_GAP
    inner = (-side, -height, side, height)
    outer = (inner[0] - TAP_WIDTH, inner[1] - TAP_WIDTH, inner[2] + TAP_WIDTH, inner[3] + TAP_WIDTH)
    drawing.ring(ACTIV, outer, inner)
    drawing.ring(METAL1, outer, inner)
    drawing.ring(PSD, tuple(v + d for v, d in zip(outer, (-PSD_OVER, -PSD_OVER, PSD_OVER, PSD_OVER))),
                 tuple(v + d for v, d in zip(inner, (PSD_OVER, PSD_OVER, -PSD_OVER, -PSD_OVER))))

    middle_x, middle_y = outer[2] - TAP_WIDTH // 2, outer[3] - TAP_WIDTH // 2
    steps_x, steps_y = (2 * middle_x) // CONT_PITCH, (2 * middle_y) // CONT_PITCH
    for step in range(steps_x + 1):
        x = -steps_x * CONT_PITCH // 2 + step * CONT_PITCH
        drawing.square(CONT, x, -middle_y, CONT_SIZE // 2)
        drawing.square(CONT, x, middle_y, CONT_SIZE // 2)
    for step in range(2, steps_y - 1):
        y = -steps_y * CONT_PITCH // 2 + step * CONT_PITCH
        drawing.square(CONT, -middle_x, y, CONT_SIZE // 2)
        drawing.square(CONT, middle_x, y, CONT_SIZE // 2)

    # metal5 straps over the trunks to via stacks on the tie ring
    for row in STRAP_ROWS:
        for x, y, edge, outward in ((-middle_x, y_of(row), band[0], -1), (middle_x, -y_of(row), band[2], 1)):
            drawing.box(METAL5, x + outward * TAP_WIDTH // 2, y - STRAP_HALF, edge, y + STRAP_HALF)
            for via in (VIA1, VIA2, VIA3, VIA4):
                drawing.square(via, x, y, VIA // 2)
            for metal in (METAL2, METAL3, METAL4):
                drawing.square(metal, x, y, PAD_HALF)
    drawing.label(METAL1, "VSS", 0, -middle_y)


# every B group and its feed is the A group and its feed turned by 180 degrees about the
# array centre, once the right halves are mirrored back, so both banks see the same gradients and
# nearly the same wiring to the top plate
def check_mirror(drawing):
    """Each B feed must be its A feed turned by 180 degrees, with the right halves mirrored back."""
    turn = db.Trans(db.Trans.R180)
    for position in range(len(GROUPS)):
        a, b = group_net("A", position), group_net("B", position)
        for layer in set(drawing.feeds[a]) | set(drawing.feeds[b]):
            turned = drawing.feeds[a][layer].transformed(turn)
            assert (turned ^ drawing.feeds[b][layer]).is_empty(), f"the feeds of {a} and {b} differ on {layer}"


def draw():
    cells, tracks = pattern()
    drawing = Drawing()
    ends = draw_core(drawing, cells, tracks)
    draw_top_plate(drawing)
    band = draw_dummies(drawing)
    draw_trunks(drawing, ends)
    draw_ties(drawing, band)
    check_mirror(drawing)
    return drawing.layout


def main(gds, png=None):
    write(draw(), gds, png, (900, 570))


if __name__ == "__main__":
    main(globals()["gds"], globals().get("png"))
