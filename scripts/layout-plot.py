# Draw the routed logic's layout to a small PNG (make flow-plot): the metals M1 to M7, each solid in a colour
# of its own, everything below them hidden.
# Run: klayout -zz -rd gds=FILE -rd lyp=FILE -rd png=FILE -r scripts/layout-plot.py
import re
import pya

gds = globals().get("gds")
lyp = globals().get("lyp")
png = globals().get("png")
if not gds or not lyp or not png:
    raise SystemExit("layout-plot: give gds, lyp and png (-rd name=value)")

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# One strong colour a metal, so that the routing reads at a small size
colours = {"M1": 0x9e9e9e, "M2": 0x1f77b4, "M3": 0xd62728, "M4": 0x2ca02c, "M5": 0xff7f0e, "M6": 0x9467bd,
           "M7": 0x8c564b}
shown = 0
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    match = re.search(r"\b(M[1-7]) drawing", props.name)
    props.visible = match is not None
    if match:
        props.fill_color = colours[match.group(1)]
        props.frame_color = colours[match.group(1)]
        props.dither_pattern = 0
        props.transparent = False
        shown += 1
    view.set_layer_properties(it, props)
    it.next()
if shown == 0:
    raise SystemExit("layout-plot: the layer file names no metal drawing layers")

view.max_hier()
view.zoom_fit()
# 560 pixels a side keeps the plot under 150 kB
view.save_image(png, 560, 560)
print("layout-plot: wrote", png, "with", shown, "metal layers")
