# flow/layout/snap.py -- small PNG of a GDS with the kit's layer colours (KLayout batch mode).
#   klayout -zz -r flow/layout/snap.py -rd gds=<in.gds> -rd png=<out.png> -rd lyp=<kit .lyp> [-rd px=900]
import pya
px = int(globals().get("px", 900))
lv = pya.LayoutView()
lv.load_layout(gds, 0)
try:
    lv.load_layer_props(lyp)
except Exception:
    pass
lv.max_hier()
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.zoom_fit()
bb = lv.active_cellview().cell.dbbox()
h = max(200, int(px * bb.height() / max(bb.width(), 1e-3)))
lv.save_image(png, px, min(h, 1600))
print("PNG", png, bb)
