"""PNG of a drawn cell (docs/): klayout -zz -r layout/plot.py -rd gds=build/gds/CELL.gds -rd png=docs/CELL.png"""
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
colors = {(64, 20): 0x9ACD32, (64, 18): 0x6B8E23, (65, 20): 0x2E8B57, (65, 44): 0x66CDAA, (66, 20): 0xDC143C,
          (67, 20): 0xBA55D3, (68, 20): 0x1E90FF, (69, 20): 0xFF8C00, (70, 20): 0x00CED1, (71, 20): 0xA0522D}
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    info = view.cellview(lp.cellview()).layout().get_info(lp.layer_index())
    key = (info.layer, info.datatype)
    lp.visible = key in colors
    if key in colors:
        lp.fill_color = lp.frame_color = colors[key]
        lp.dither_pattern = 5
    view.set_layer_properties(it, lp)
    it.next()
view.zoom_fit()
view.save_image(png, 900, 900)
