import os
import sys

import klayout.db as db
import klayout.lay as lay

LEAVES = ("jesquad_dda", "jesquad_ta")
SPACING_UM = 20.0


def core_layout(folder):
    core = db.Layout()
    top = core.create_cell("jesquad_ddta_core")
    x = 0.0
    for name in LEAVES:
        leaf = db.Layout()
        leaf.read(os.path.join(folder, f"{name}.gds"))
        core.dbu = leaf.dbu
        cell = core.create_cell(name)
        cell.copy_tree(leaf.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + SPACING_UM
    return core


def main(folder="build/layout", png="doc/ddta_core_layout.png"):
    view = lay.LayoutView()
    view.show_layout(core_layout(folder), False)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 800, 600)


if __name__ == "__main__":
    main(*sys.argv[1:])
