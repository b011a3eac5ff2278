#!/usr/bin/env python3
import os
import sys
from pathlib import Path

try:
    import klayout.lay as lay
except ImportError:
    sys.exit("layout_png: the klayout module is missing; run this script under $PYTHON_EXE")

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["bdpair", "nload", "trimdac"]
WIDTH_PIXELS = 1400
MARGIN = 0.02

# Layers left out of the picture: implants and markers would hide the devices and the wiring.
HIDDEN = {"pSD", "nSD", "PWell", "EXTBlock", "ThickGateOx", "SalBlock"}


def layer_properties():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not path.is_file():
        raise SystemExit(f"layout_png: no layer properties at {path}")
    return path


def picture(block, properties):
    gds = ROOT / "build" / "layout" / f"{block}.gds"
    png = ROOT / "doc" / f"layout-{block}.png"
    if not gds.is_file():
        raise SystemExit(f"layout_png: {gds} is missing; run make layout first")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = layer.name.split(".")[0] not in HIDDEN

    top = view.cellview(0).layout().top_cell()
    box = top.dbbox()
    box = box.enlarged(box.width() * MARGIN, box.width() * MARGIN)
    height = round(WIDTH_PIXELS * box.height() / box.width())
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_box(box)
    view.save_image_with_options(str(png), WIDTH_PIXELS, height, 0, 0, 0, box, False)
    return png


def main(arguments):
    properties = layer_properties()
    for block in arguments or BLOCKS:
        png = picture(block, properties)
        print(f"{png.relative_to(ROOT)}: {png.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
