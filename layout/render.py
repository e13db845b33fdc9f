"""Integrator core plot"""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Load the layout with the kit's layer colours
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Hide the implants, wells and markers, which only cover the metal
hidden = ("nsdm", "psdm", "lvtn", "hvtp", "npc", "nwell", "areaid", "pwell", "capm.dt", "met3.dt")
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    if any(name in props.name.lower() for name in hidden):
        props.visible = False
        view.set_layer_properties(it, props)
    it.next()

view.save_image(png, 1600, 340)
print(f"render: wrote {png} ({os.path.getsize(png) // 1024} kB)")
