import os

import klayout.lay as lay

SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)}
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout("build/gds/dac_array.gds", True)
view.load_layer_props(LYP)
for props in view.each_layer():
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
os.makedirs("doc", exist_ok=True)
view.save_image("doc/dac_array.png", 1100, 520)
print(f"doc/dac_array.png: {os.path.getsize('doc/dac_array.png') // 1024} kB")
