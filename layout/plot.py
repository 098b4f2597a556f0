"""OTA core layout plots"""

import argparse
import os
import sys

import klayout.lay as lay

# Layers drawn, with the kit's layer numbers, bottom to top
LAYERS = [
    ("NWell", 31, 0, "#9fd7ff"),
    ("Activ", 1, 0, "#00c000"),
    ("pSD", 14, 0, "#ffd27f"),
    ("GatPoly", 5, 0, "#ff0000"),
    ("Metal1", 8, 0, "#3f5fff"),
    ("Metal2", 10, 0, "#c040ff"),
    ("Metal3", 30, 0, "#00b0b0"),
    ("Metal4", 50, 0, "#c08000"),
    ("Metal5", 67, 0, "#808080"),
    ("MIM", 36, 0, "#ff80c0"),
    ("TopMetal1", 126, 0, "#ffb000"),
    ("TopMetal2", 134, 0, "#00a060"),
]



# Each core's GDS and its picture, drawn when no pair is named
CORES = [("build/layout/ota.gds", "doc/ota_layout.png"), ("build/layout/ota_fd.gds", "doc/ota_fd_layout.png")]


def plot(gds, png, width):
    """Render one layout to a PNG of the given width and check its size."""
    if not os.path.isfile(gds):
        sys.exit(f"plot: no layout at {gds}; build it with make layout first")

    print(f"plot: reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    # Port texts crowd at the trunk ends, so the ports are listed in the guide instead
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()

    # Give each layer an outline and a light hatch so that stacks stay legible
    for name, layer, datatype, color in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = int(color[1:], 16)
        node.frame_color = int(color[1:], 16)
        node.dither_pattern = 5 if layer in (31, 67, 126, 134) else 2
        node.width = 1
        view.insert_layer(view.end_layers(), node)

    view.zoom_fit()
    cell = view.active_cellview().cell
    box = cell.dbbox()
    height = max(1, int(width * box.height() / box.width()))
    print(f"plot: cell {cell.name}, {box.width():.1f} um x {box.height():.1f} um")

    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image(png, width, height)
    size = os.path.getsize(png)
    print(f"plot: wrote {png}, {width} x {height} px, {size // 1024} kB")
    if size > 200 * 1024:
        sys.exit(f"plot: {png} is {size // 1024} kB, over the 200 kB limit")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="*", metavar="GDS PNG",
                        help="pairs of a layout and its picture; both cores when none is given")
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args()
    if len(args.files) % 2:
        parser.error("give each layout with its picture")
    pairs = list(zip(args.files[::2], args.files[1::2])) or CORES
    for gds, png in pairs:
        plot(gds, png, args.width)


if __name__ == "__main__":
    main()
