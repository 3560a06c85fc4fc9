# Picture of a layout for the documents: klayout -b -r layout/png.py -rd gds=IN.gds -rd png=OUT.png
import os

import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()

# Wells and implants hide the devices at this scale, so only diffusion, poly and metal are shown.
shown = {(65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown

bbox = view.active_cellview().cell.dbbox()
width = 1000
view.save_image(png, width, int(width * bbox.height() / bbox.width()))
