# ---------------------------------------------------------------------------
# plot_layout.py   layout plot generator for the sv_core GDS
# ---------------------------------------------------------------------------

import argparse
import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

# layers drawn, in the kit's layer properties
SHOWN = {
    (64, 18), (64, 20),               # deep n-well, n-well
    (65, 20), (65, 44), (66, 20),     # diffusion, tap, poly
    (67, 20), (68, 20), (69, 20),     # li, met1, met2
    (70, 20), (71, 20), (89, 44),     # met3, met4, capm
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default=ROOT / "build/layout/sv_core.gds")
    parser.add_argument("--out", default=ROOT / "doc/plots/sv_core_layout.png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(args.gds), True)

    layer_props = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view.load_layer_props(str(layer_props))
    view.max_hier()

    # Hide all but the drawn process layers, so that implants and markers
    # do not cover the devices.
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        source = (props.source_layer, props.source_datatype)
        props.visible = source in SHOWN
        view.set_layer_properties(layer, props)
        layer.next()

    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    height = int(args.width * box.height() / box.width())
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(args.out), args.width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main()
