# Comparator layout picture

import sys

import klayout.lay as lay

# Layers drawn, bottom to top: GDS layer, datatype, name, colour, dither pattern
LAYERS = [
    (64, 20, "n-well", 0xc8e6c9, 1),
    (65, 20, "diffusion", 0x43a047, 5),
    (65, 44, "tap", 0x2e7d32, 5),
    (66, 20, "poly", 0xe53935, 9),
    (86, 20, "poly resistor", 0xff8a80, 9),
    (67, 20, "local interconnect", 0x8e24aa, 13),
    (68, 20, "metal 1", 0x1e88e5, 3),
    (69, 20, "metal 2", 0xfb8c00, 2),
    (70, 20, "metal 3", 0x6d4c41, 4),
    (89, 44, "MIM top plate", 0xfdd835, 0),
    (71, 20, "metal 4", 0x546e7a, 6),
]
LABEL_LAYERS = [(68, 5), (69, 5), (70, 5), (71, 5), (68, 16), (69, 16), (70, 16)]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds PICTURE.png")
    source, picture = sys.argv[1], sys.argv[2]

    # Load the layout with every layer hidden
    print(f"plot: reading {source}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-font", "0")
    view.set_config("text-color", "#000000")
    view.set_config("apply-text-trans", "false")
    view.set_config("default-text-size", "0.9")
    view.load_layout(source, False)
    view.clear_layers()

    # Add the main layers, then the port labels
    for layer, datatype, name, colour, dither in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    for layer, datatype in LABEL_LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.frame_color = 0x000000
        props.fill_color = 0x000000
        view.insert_layer(view.end_layers(), props)

    # Render the whole hierarchy
    view.max_hier()
    view.zoom_fit()
    view.save_image(picture, 1400, 1000)
    print(f"plot: wrote {picture}")


if __name__ == "__main__":
    main()
