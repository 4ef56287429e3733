# Writes a PNG of one drawn cell, metals and MIM only:
#   klayout -b -r layout/picture.py -rd gds=CELL.gds -rd lyp=KIT.lyp -rd png=OUT.png
# `make pictures` writes doc/cap_bank.png and doc/slew_buffer.png with it.
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# metals and the MIM only, so the array reads at this size
shown = {(69, 20), (70, 20), (71, 20), (72, 20), (89, 44), (71, 5), (70, 5), (72, 5)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    if (properties.source_layer, properties.source_datatype) not in shown:
        properties.visible = False
        view.set_layer_properties(layer, properties)
    layer.next()

view.save_image(png, 900, 900)
