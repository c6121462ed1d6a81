import os
from pathlib import Path

import klayout.db as db

# kit layers (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
MIM = (36, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
VMIM = (129, 0)
TEXT = 25


def save_png(layout, path, width, height):
    import klayout.lay as lay

    view = lay.LayoutView()
    index = view.show_layout(layout, False)
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"), index, False)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(str(path), width, height, 0, 0, 0, db.DBox(), False)


def write(layout, gds, png=None, size=(900, 570)):
    """The drawing as GDS, and as a picture of size pixels where png names one."""
    Path(gds).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    if png:
        save_png(layout, png, *size)
