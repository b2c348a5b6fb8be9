# This script made doc/output_stage_layout.png from the output stage's GDS.
# Run with KLayout's Python after make layout: $PYTHON_EXE doc/plot_layout.py [GDS] [PNG]
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/output_stage.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/output_stage_layout.png"

# wells, diffusion, poly, local interconnect, metals and MIM; implants and markers hide the wiring
shown = {"64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "89/44"}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    props.visible = f"{props.source_layer}/{props.source_datatype}" in shown
    view.set_layer_properties(layers, props)
    layers.next()
view.zoom_fit()
view.save_image(png, 1300, 560)
