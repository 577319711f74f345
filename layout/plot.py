#------------------------------------------------------------------------------
# plot.py   layout picture for the datasheet
#------------------------------------------------------------------------------
import sys
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# layers shown, with their colours
shown = {
    (64, 20): 0x9fc5e8, (65, 20): 0x6aa84f, (66, 20): 0xcc0000,
    (68, 20): 0x3d85c6, (69, 20): 0xe69138, (70, 20): 0x8e7cc3,
    (71, 20): 0xc27ba0, (89, 44): 0x444444,
}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour in shown.items():
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 0
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()

# 1200 pixels along the longer side, the other side to the cell's own ratio
box = view.active_cellview().layout().top_cell().dbbox()
scale = 1200 / max(box.width(), box.height())
view.save_image(png, round(box.width()*scale), round(box.height()*scale))
