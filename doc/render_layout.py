"""The picture doc/colsa_core_layout.png is generated from the GDS of the core by this script.

    python3 doc/render_layout.py [build/gds/colsa_core.gds] [doc/colsa_core_layout.png]
"""

import argparse
import os
import pathlib

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = pathlib.Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Wells, devices and routing, in the kit's colours. Cuts, implants and the thick-oxide marker are left out,
# because at this scale they only cover the devices.
SHOWN = {
    (64, 20): "n-well",
    (64, 18): "deep n-well",
    (65, 20): "diffusion",
    (65, 44): "tap",
    (66, 20): "poly",
    (66, 13): "resistor",
    (68, 20): "met1",
    (69, 20): "met2",
    (70, 20): "met3",
    (71, 20): "met4",
    (89, 44): "capm",
}

# The kit draws the wells with sparse stipples and thin frames, which vanish under the metal at this scale. They
# get a pale solid fill underneath, and their outlines are drawn once more above the metal.
WELLS = {
    (64, 20): {"fill_color": 0xc4ebc4, "frame_color": 0x008040, "dither_pattern": 0, "width": 2},
    (64, 18): {"fill_color": 0xd6dcf5, "frame_color": 0x202080, "dither_pattern": 0, "width": 2},
}
TEXT_LAYER = 1000  # in memory only, never written to a GDS
WIDTH = 1200


def add_text(layout, cell, text, x, y, height, layer=(TEXT_LAYER, 0)):
    glyphs = db.TextGenerator.default_generator().text(text, layout.dbu, height)
    cell.shapes(layout.layer(*layer)).insert(glyphs.moved(round(x / layout.dbu), round(y / layout.dbu)))
    return glyphs.bbox().width() * layout.dbu


def style(target, source):
    target.fill_color = source.eff_fill_color()
    target.frame_color = source.eff_frame_color()
    target.dither_pattern = source.eff_dither_pattern()
    target.width = source.width


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    cell = layout.top_cell()
    outline = cell.dbbox()
    height = outline.width() / 70

    # TITLE AND LEGEND
    title = f"{cell.name} layout  {outline.width():.0f} x {outline.height():.0f} um  from {gds.name}"
    add_text(layout, cell, title, outline.left, outline.top + 0.8 * height, height)
    swatches = []
    x = outline.left
    y = outline.bottom - 2.0 * height
    for number, (key, name) in enumerate(SHOWN.items()):
        swatch = (TEXT_LAYER + 1 + number, 0)
        cell.shapes(layout.layer(*swatch)).insert(db.DBox(x, y, x + 1.6 * height, y + height))
        x += 2.0 * height
        x += add_text(layout, cell, name, x, y, 0.8 * height) + 1.5 * height
        swatches.append((key, swatch))

    # KIT COLOURS, FLOORPLAN LAYERS ONLY
    view.load_layer_props(str(LAYER_PROPERTIES))
    kit = {}
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        key = (node.source_layer, node.source_datatype)
        node.visible = key in SHOWN
        if key in WELLS:
            for name, value in WELLS[key].items():
                setattr(node, name, value)
        if key in SHOWN:
            kit[key] = node
        iterator.next()
    missing = set(SHOWN) - set(kit)
    if missing:
        raise SystemExit(f"layers not in {LAYER_PROPERTIES.name}: {sorted(missing)}")

    for key in WELLS:
        outline_only = lay.LayerProperties()
        outline_only.source = f"{key[0]}/{key[1]}@1"
        style(outline_only, kit[key])
        outline_only.dither_pattern = 1
        view.insert_layer(view.end_layers(), outline_only)
    for key, swatch in swatches:
        properties = lay.LayerProperties()
        properties.source = f"{swatch[0]}/{swatch[1]}@1"
        style(properties, kit[key])
        view.insert_layer(view.end_layers(), properties)
    text = lay.LayerProperties()
    text.source = f"{TEXT_LAYER}/0@1"
    text.fill_color = text.frame_color = 0x000000
    text.dither_pattern = 0
    view.insert_layer(view.end_layers(), text)
    view.max_hier()

    box = cell.dbbox().enlarged(outline.width() / 100)
    size = (WIDTH, round(WIDTH * box.height() / box.width()))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), size[0], size[1], 0, 2, 0, box, False)
    if not png.is_file():
        raise SystemExit(f"KLayout wrote no picture at {png}")
    return size


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("gds", nargs="?", default=ROOT / "build/gds/colsa_core.gds", type=pathlib.Path)
    parser.add_argument("png", nargs="?", default=ROOT / "doc/colsa_core_layout.png", type=pathlib.Path)
    arguments = parser.parse_args()
    if not arguments.gds.is_file():
        raise SystemExit(f"no GDS at {arguments.gds}; write it with python3 layout/colsa_core.py {arguments.gds}")

    size = render(arguments.gds, arguments.png)
    print(f"{arguments.png}: {size[0]} x {size[1]} px, {arguments.png.stat().st_size / 1000:.0f} kB")


if __name__ == "__main__":
    main()
