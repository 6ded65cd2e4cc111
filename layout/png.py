# a drawn block's layout picture: klayout -zz -r layout/png.py -rd gds=GDS -rd png=PNG
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
colours = {  # layer/datatype: fill colour
    (64, 20): "#c8e6c9", (65, 20): "#66bb6a", (66, 20): "#e53935", (67, 20): "#8d6e63",
    (68, 20): "#1e88e5", (69, 20): "#ab47bc", (70, 20): "#fb8c00", (71, 20): "#00897b",
    (89, 44): "#fdd835", (67, 5): "#000000", (68, 5): "#000000", (69, 5): "#000000", (70, 5): "#000000",
}
shown = set(colours)
node = view.begin_layers()
while not node.at_end():
    props = node.current().dup()
    key = (props.source_layer, props.source_datatype)
    props.visible = key in shown
    if key in colours:
        props.fill_color = props.frame_color = int(colours[key][1:], 16)
        props.dither_pattern = 1 if key[0] in (64, 70, 71) else 0
    view.set_layer_properties(node, props)
    node.next()
view.zoom_fit()
view.save_image(png, 900, 660)
