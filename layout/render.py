# Layout picture

import pya

# open the GDS with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.zoom_fit()

# hide implants and markers, so devices and metal read clearly
hidden = {"nsdm", "psdm", "lvtn", "hvi", "hvntm", "npc", "areaid", "pr", "cfom", "cp1m", "cli1m", "cmm"}
for layer in view.each_layer():
    if any(name in layer.source.lower() or name in layer.name.lower() for name in hidden):
        layer.visible = False

# write the picture
view.save_image(png, int(width), int(height))
print(f"render: wrote {png}")
