import os
import sys

import klayout.db as db
import klayout.lay as lay

work, png = (sys.argv[1], sys.argv[2]) if len(sys.argv) > 2 else ("build/flow", "doc/logic_layout.png")
gds = os.path.join(work, "results", "ihp-sg13g2", "daltrim_ctrl", "base", "6_final.gds")
WIDTH = 720

# layer, colour, stipple (klayout dither index), frame only; drawn bottom to top
STYLE = [
    ((189, 4), "prBoundary", 0xa0a0a0, 1, True),
    ((1, 0), "Activ", 0x9ccf9c, 1, False),
    ((5, 0), "GatPoly", 0xe08080, 1, False),
    ((8, 0), "Metal1", 0x2050e0, 9, False),
    ((10, 0), "Metal2", 0xb040c0, 10, False),
    ((30, 0), "Metal3", 0x00a0a0, 11, False),
    ((50, 0), "Metal4", 0xe07000, 12, False),
    ((67, 0), "Metal5", 0x808000, 13, False),
    ((126, 0), "TopMetal1", 0x505050, 14, False),
    ((134, 0), "TopMetal2", 0x303030, 15, False),
]

if not os.path.isfile(gds):
    sys.exit(f"render: no {gds}; run flow/run_flow.py {work} first")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.clear_layers()
for (number, datatype), name, colour, stipple, frame_only in STYLE:
    props = lay.LayerPropertiesNode()
    props.source = f"{number}/{datatype}@1"
    props.name = name
    props.frame_color = colour
    props.fill_color = colour
    props.dither_pattern = 1 if frame_only else stipple
    props.transparent = True
    if frame_only:
        props.fill_color = 0xffffff
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
box = view.cellview(index).cell.dbbox()
height = round(WIDTH * box.height() / box.width())
view.save_image(png, WIDTH, height)
