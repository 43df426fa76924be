# =============================================================================
# plot_layout.py  PNG of a cell layout for the datasheet
# =============================================================================

# Run by KLayout in batch: klayout -b -r plot_layout.py -rd source=A -rd target=B.

import klayout.lay as lay

WIDTH_PX = 800

# layer, datatype, colour, fill pattern, name
LAYERS = [
    (1,   0, 0x30A030, 5, "Activ"),
    (5,   0, 0xD03030, 5, "GatPoly"),
    (128, 0, 0xF08060, 9, "PolyRes"),
    (14,  0, 0xC0A000, 1, "pSD"),
    (8,   0, 0x4060E0, 9, "Metal1"),
    (10,  0, 0x9050D0, 9, "Metal2"),
    (30,  0, 0x20A0A0, 9, "Metal3"),
    (50,  0, 0xE07020, 9, "Metal4"),
    (67,  0, 0x808080, 9, "Metal5"),
    (36,  0, 0x604020, 9, "MIM"),
    (126, 0, 0xC0C040, 9, "TopMetal1"),
]

try:
    source, target  # noqa: B018  (set by klayout -rd)
except NameError:
    raise RuntimeError("plot_layout.py needs -rd source=IN.gds -rd target=OUT.png")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "1.0")
index = view.load_layout(source, True)
view.max_hier()
view.clear_layers()
for layer, datatype, colour, pattern, name in LAYERS:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@{index + 1}"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = pattern
    view.insert_layer(view.end_layers(), node)

box = view.cellview(index).layout().top_cell().dbbox()
view.zoom_box(box.enlarged(1.0, 1.0))
height = int(WIDTH_PX * box.height() / box.width())
view.save_image(target, WIDTH_PX, height)
print(f"{target}: {box.width():.1f} x {box.height():.1f} um")
