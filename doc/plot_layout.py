# Small PNG of a layout for the datasheet, drawn with the kit's layer colours.
# usage: klayout -zz -rd gds=LAYOUT.gds -rd png=OUT.png -r doc/plot_layout.py
import os
import pya

pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"))
layers = os.path.join(pdk, "libs.tech", "klayout", "tech", "sky130A.lyp")
for name in ("gds", "png"):
    if name not in globals():
        raise SystemExit("plot_layout: -rd %s=... is missing" % name)
if not os.path.exists(gds):
    raise SystemExit("plot_layout: no layout " + gds)

view = pya.LayoutView()
view.load_layout(gds, 0)
if os.path.exists(layers):
    view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 420)
