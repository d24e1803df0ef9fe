import pya

# gds, lyp, png and width come from klayout -rd
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(4, 4)
width = int(width)
view.zoom_box(box)
view.save_image(png, width, int(width * box.height() / box.width()))
