import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

# layer, fill colour, dither pattern
STYLE = [((72, 20), 0xd0a000, 5), ((71, 20), 0x2060ff, 9), ((89, 44), 0xff4040, 0),
         ((70, 20), 0x40a040, 13), ((69, 20), 0xb040b0, 1), ((68, 20), 0x00a0a0, 0)]


def render(gds, png, width=900, height=900, style=STYLE):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.clear_layers()
    for (layer, datatype), colour, pattern in style:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "solcim_cap_array.gds"
    png = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "layout" / "solcim_cap_array.png"
    render(gds, png)
