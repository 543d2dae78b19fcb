# png.py: draws a PNG of a GDS layout with KLayout (klayout -zz -r layout/png.py -rd gds=... -rd png=...).
import pya

gds = globals().get("gds", "build/layout/str_ring.gds")
png = globals().get("png", "doc/layout.png")
width = int(globals().get("width", "1400"))

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "0.5")
idx = view.load_layout(gds, True)
view.max_hier()
layout = view.cellview(idx).layout()

# SKY130 drawing layers shown, with their colours and stipples (GDS layer/datatype).
shown = [
    ((64, 20), "#8fd18f", "nwell", 1),
    ((65, 20), "#7fbf3f", "diff", 0),
    ((65, 44), "#7fbf3f", "tap", 0),
    ((66, 20), "#d04040", "poly", 0),
    ((67, 20), "#b070d0", "li1", 0),
    ((68, 20), "#3060ff", "met1", 0),
    ((69, 20), "#e0a000", "met2", 0),
    ((70, 20), "#20b0b0", "met3", 0),
    ((71, 20), "#c03080", "met4", 0),
]
for (ln, dt), colour, name, dither in shown:
    props = pya.LayerPropertiesNode()
    props.source = "%d/%d@1" % (ln, dt)
    props.fill_color = int(colour[1:], 16)
    props.frame_color = int(colour[1:], 16)
    props.dither_pattern = 5 if dither else 1
    props.name = name
    view.insert_layer(view.end_layers(), props)
# the low-Vt implant (LVTN) and the pin labels as outlines
for (ln, dt) in [(125, 44), (68, 5), (69, 5), (70, 5), (71, 5)]:
    props = pya.LayerPropertiesNode()
    props.source = "%d/%d@1" % (ln, dt)
    props.frame_color = 0xff6000 if ln == 125 else 0x000000
    props.dither_pattern = 1
    view.insert_layer(view.end_layers(), props)

box = layout.top_cell().dbbox().enlarged(0.5, 0.5)
height = max(100, int(width * box.height() / box.width()))
view.zoom_box(box)
view.save_image(png, width, height)
