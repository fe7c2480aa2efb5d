import pya

# gds, png and layer_map come from klayout -rd; the rows show by their rails, the cells by their
# prBoundary, the fill cells by their wells with no device, and the wires by their metal's colours
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layer_map)
view.max_hier()
view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 1600, 1600)
