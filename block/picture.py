import pya

# gds and png come from klayout -rd
view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1600, 1600)
