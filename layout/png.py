import sys
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/nepra_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/nepra_core.png"
# layers shown: wells, diffusion, poly, metals, MIM
show = {(64, 20): 0x80c080, (65, 20): 0x60a060, (66, 20): 0xc04040, (68, 20): 0x4060ff,
        (69, 20): 0xff60ff, (70, 20): 0x40c0c0, (71, 20): 0xc0a000, (89, 44): 0x806040}
v = lay.LayoutView()
v.set_config("background-color", "#ffffff")
v.load_layout(gds, True)
v.max_hier()
it = v.begin_layers()
while not it.at_end():
    p = it.current()
    key = (p.source_layer, p.source_datatype)
    p.visible = key in show
    if key in show:
        p.fill_color = p.frame_color = show[key]
        p.dither_pattern = 5
    v.set_layer_properties(it, p)
    it.next()
v.zoom_fit()
v.save_image(png, 1600, 1600)
