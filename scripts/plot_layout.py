# ==============================================================================
# plot_layout.py : PNG of a drawn leaf for the documents
# ==============================================================================
# Generates doc/<cell>_layout.png from the GDS that `make layout` writes:
#   klayout -zz -r scripts/plot_layout.py -rd cell=lysca_cls

import os

import pya

cell = globals().get("cell", "lysca_cls")
gds = globals().get("gds", f"build/layout/{cell}.gds")
out = globals().get("out", f"doc/{cell}_layout.png")
width = int(globals().get("width", 1200))

# layer colours of the PDK
pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
layer_properties = f"{pdk}/sky130A/libs.tech/klayout/tech/sky130A.lyp"

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, 0)
if os.path.exists(layer_properties):
    view.load_layer_props(layer_properties)

layout = view.cellview(0).layout()
view.select_cell(layout.cell(cell).cell_index(), 0)
view.max_hier()
view.zoom_fit()

box = layout.cell(cell).dbbox()
height = int(width * box.height() / box.width()) + 1
view.save_image(out, width, height)
print(f"wrote {out}")
