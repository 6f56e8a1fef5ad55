# ==========================================================================
# snapshot.py  PNG of a GDS with the kit's layer colours
# ==========================================================================

import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()

# Implants, wells and marker layers hide the devices at this scale
shown = {"Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
         "TopMetal1", "MIM"}
for layer in view.each_layer():
    layer.visible = layer.source_name in shown or layer.name.split(".")[0] in shown

view.zoom_fit()
view.save_image(png, int(width), int(height))
