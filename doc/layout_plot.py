"""Picture of the drawn reference for the README: `$PYTHON_EXE doc/layout_plot.py` after `make gds`."""

import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]

# layer, datatype: fill colour; the metals above met2 and the MIM are drawn as outlines
COLOURS = {
    (64, 20): 0xa0e0a0, (65, 20): 0x00b000, (65, 44): 0x006000, (66, 20): 0xe02020, (66, 13): 0xff8800,
    (67, 20): 0x9090ff, (68, 20): 0x2040ff, (69, 20): 0xd000d0, (70, 20): 0x00b0b0,
    (89, 44): 0xb0a000, (71, 20): 0x806000,
}
OUTLINED = {70, 71, 89}


def main(source=ROOT / "build" / "gds" / "mikab_bgr.gds", target=ROOT / "doc" / "mikab_bgr.png"):
    view = lay.LayoutView()
    view.load_layout(str(source), True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour in COLOURS.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1 if layer in OUTLINED else 5
        view.insert_layer(view.end_layers(), props)
    # the pin labels sit side by side at the top edge and print over each other, so they are left out
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(str(target), 840, 700)
    print(f"wrote {target.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
