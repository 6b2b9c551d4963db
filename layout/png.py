# Writes doc/pa_stack_layout.png from build/pa_stack.gds (make layout-png).
import os

import klayout.lay as lay

layers = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout("build/pa_stack.gds", True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# contact and via arrays turn to grey noise at this scale
for layer in view.each_layer():
    if layer.source_layer in (6, 19, 29, 49, 66, 125, 129, 133):
        layer.visible = False

view.save_image("doc/pa_stack_layout.png", 1200, 480)
