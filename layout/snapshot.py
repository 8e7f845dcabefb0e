# A PNG picture of a laid-out cell for the docs, drawn by KLayout with the kit's layer colours.
# usage: klayout -zz -rd gds=cell.gds -rd top=cell -rd png=out.png [-rd size=600] -r layout/snapshot.py
import os
import pya

gds, top, png = gds, top, png            # noqa: F821 (set by -rd)
size = int(globals().get("size", "600"))
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
cv = view.cellview(0)
cv.cell = cv.layout().cell(top)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
bb = cv.cell.dbbox()
h = max(1, int(round(size * bb.height() / max(bb.width(), 1e-9))))
view.save_image(png, size, h)
print("wrote %s (%dx%d px, %.2f x %.2f um)" % (png, size, h, bb.width(), bb.height()))
