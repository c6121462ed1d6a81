import klayout.db as db

TEXT = 25
METAL3 = (30, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    names = set()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == TEXT:
            names |= {text.string for text in db.Texts(top.begin_shapes_rec(index)).each()}
    print(f"cell {top.name}")
    print(f"labels {' '.join(sorted(names))}")
    print(f"metal3 {db.Region(top.begin_shapes_rec(layout.layer(*METAL3))).merged().area()}")


main(globals()["gds"])
