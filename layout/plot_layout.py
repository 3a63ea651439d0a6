"""Picture of the drawn ref_buffer in the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
HIDDEN = ("TEXT", "HeatTrans", "HeatRes", "Substrate", "ThickGateOx", "SalBlock", "EXTBlock", "PolyRes")


def main(argv):
    gds = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "layout" / "ref_buffer.gds"
    png = Path(argv[2]) if len(argv) > 2 else ROOT / "doc" / "ref_buffer_layout.png"
    width = int(argv[3]) if len(argv) > 3 else 1600
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PROPERTIES))
    for layer in view.each_layer():
        if layer.source_name in HIDDEN or layer.name.split(".")[0] in HIDDEN or layer.source_layer in (44, 51, 52, 63, 40, 28, 111, 128):
            layer.visible = False
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2, 2)
    height = max(200, int(width * box.height() / box.width()))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)
    print(f"{png}: {width} x {height} pixels, {png.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main(sys.argv)
