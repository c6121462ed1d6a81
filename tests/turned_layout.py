import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from draw_cdac_half import (  # noqa: E402
    COLUMNS, METAL3, METAL4, METAL5, PITCH, RING_OUTER, ROWS, VIA3, VIA4, x_of, y_of,
)

TEXT = 25
MIM = (36, 0)
SWAPPED = str.maketrans("AB", "BA")

# feed layers and how far right their rows are mirrored; the metal4 trunks beyond the dummy ring stay
FEEDS = {METAL3: None, VIA3: None, METAL4: x_of(COLUMNS) + RING_OUTER, VIA4: None, METAL5: None}


def mirrored_back(region, reach):
    """The right half of every row mirrored about the row's centre line, out to reach."""
    rows = db.Region(db.Box(0, y_of(0) - PITCH // 2, reach, y_of(ROWS - 1) + PITCH // 2))
    back = region - rows
    for row in range(ROWS):
        band = db.Box(0, y_of(row) - PITCH // 2, reach, y_of(row) + PITCH // 2)
        back += (region & db.Region(band)).transformed(db.Trans(db.Trans.M0, 0, 2 * y_of(row)))
    return back


def main(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    turn = db.Trans(db.Trans.R180)
    shapes = 0
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == TEXT:
            texts = {(text.string, text.x, text.y) for text in db.Texts(top.begin_shapes_rec(index)).each()}
            turned = {(name.translate(SWAPPED) if name[0] in "AB" else name, -x, -y) for name, x, y in texts}
            if not {name for name, _, _ in texts} <= {"TOP", "VSS"} and texts != turned:
                print(f"labels differ on {info.layer}/{info.datatype}")
            continue
        region = db.Region(top.begin_shapes_rec(index))
        shapes += region.count()
        if (info.layer, info.datatype) == MIM:
            print(f"mim units {region.count()}")
        symmetric = (region ^ region.transformed(turn)).is_empty()
        layer = (info.layer, info.datatype)
        if layer in FEEDS:
            back = mirrored_back(region, FEEDS[layer] or top.bbox().right + 1)
            if not (back ^ back.transformed(turn)).is_empty():
                print(f"asymmetric {info.layer}/{info.datatype}")
            elif not symmetric:
                print(f"mirrored {info.layer}/{info.datatype}")
        elif not symmetric:
            print(f"asymmetric {info.layer}/{info.datatype}")
    print(f"checked {shapes} shapes")


main(globals()["gds"])
