"""Renders the three drawn leaves of the core, side by side, from build/layout/ into doc/core_layout.png."""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LEAVES = ("hearef_pnp", "hearef_resistors", "hearef_amp_pair")
GAP_UM = 10.0
WIDTH_PX = 900


def main(root: Path) -> int:
    core = db.Layout()
    top = core.create_cell("hearef_core_drawn")
    x = 0.0
    for name in LEAVES:
        path = root / "build" / "layout" / f"{name}.gds"
        if not path.is_file():
            print(f"render_core: {path} is missing; run make layout first", file=sys.stderr)
            return 1
        leaf = db.Layout()
        leaf.read(str(path))
        cell = leaf.cell(name)
        if cell is None:
            print(f"render_core: {path} holds no cell {name}", file=sys.stderr)
            return 1
        target = core.create_cell(name)
        target.copy_tree(cell)
        box = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM

    merged = root / "build" / "layout" / "hearef_core_drawn.gds"
    core.write(str(merged))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(merged), True)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(200, int(WIDTH_PX * box.height() / box.width()))
    view.save_image(str(root / "doc" / "core_layout.png"), WIDTH_PX, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(Path(__file__).resolve().parent.parent))
