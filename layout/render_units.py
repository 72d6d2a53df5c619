import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

COLOURS = {
    (64, 18): 0x805020, (64, 20): 0x70a070, (65, 20): 0x00b000, (65, 44): 0x608060, (66, 20): 0xd03030,
    (67, 20): 0xa070ff, (68, 20): 0x4060ff, (69, 20): 0xff50ff, (70, 20): 0x40c0c0, (71, 20): 0xc0c040,
    (89, 44): 0xffa000,
}


def render(gds, png, width=640, height=700):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        colour = COLOURS.get((props.source_layer, props.source_datatype))
        props.visible = colour is not None
        if colour is not None:
            props.fill_color = props.frame_color = colour
            props.dither_pattern = 5 if props.source_layer >= 69 else 2
        view.set_layer_properties(layers, props)
        layers.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main(gds_folder, png_folder):
    Path(png_folder).mkdir(parents=True, exist_ok=True)
    for gds in sorted(Path(gds_folder).glob("wr_power_unit*.gds")):
        render(gds, Path(png_folder) / f"{gds.stem}.png")


if __name__ == "__main__":
    main(*sys.argv[1:3])
