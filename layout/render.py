import sys

import klayout.db as db
import klayout.lay as lay

gds, png = (sys.argv[1], sys.argv[2]) if len(sys.argv) > 2 else ("build/gds/comparator.gds", "doc/comparator_layout.png")
WIDTH = 800

# layer, colour, stipple (klayout dither index); drawn bottom to top
STYLE = [
    ((31, 0), "NWell", 0xc8c8c8, 1),
    ((1, 0), "Activ", 0x2e9e2e, 5),
    ((14, 0), "pSD", 0xe0b000, 0),
    ((5, 0), "GatPoly", 0xd42020, 0),
    ((8, 0), "Metal1", 0x2050e0, 9),
    ((10, 0), "Metal2", 0xb040c0, 10),
    ((30, 0), "Metal3", 0x00a0a0, 11),
    ((50, 0), "Metal4", 0xe07000, 12),
    ((67, 0), "Metal5", 0x808000, 13),
    ((36, 0), "MIM", 0x703010, 2),
    ((126, 0), "TopMetal1", 0x505050, 14),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.clear_layers()
for (number, datatype), name, colour, stipple in STYLE:
    props = lay.LayerPropertiesNode()
    props.source = f"{number}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = stipple
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
box = view.cellview(index).cell.dbbox()
height = round(WIDTH * box.height() / box.width())
view.save_image(png, WIDTH, height)
