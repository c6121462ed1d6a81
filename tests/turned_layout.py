import klayout.db as db

TEXT = 25
MIM = (36, 0)
SWAPPED = str.maketrans("AB", "BA")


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
        if not (region ^ region.transformed(turn)).is_empty():
            print(f"asymmetric {info.layer}/{info.datatype}")
    print(f"checked {shapes} shapes")


main(globals()["gds"])
