"""A picture of the chip, rendered by KLayout (headless LayoutView) with the kit's layer colours."""
from pathlib import Path

from ..tech.pdk import klayout_tech

# drawn in this order; the rest of the kit's layers stay hidden so the rings stay readable
SHOWN = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2", "Passiv")


def render(gds: Path, png: Path, width_px: int = 1600) -> Path:
    import klayout.lay as klay
    view = klay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(klayout_tech() / "sg13g2.lyp"))
    for node in view.each_layer():
        name = (node.name or "").split(".")
        node.visible = name[0] in SHOWN and name[1:] in ([], ["drawing"])
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height_px = round(width_px * box.height() / box.width())
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width_px, height_px)
    return png
