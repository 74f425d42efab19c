# doc/ota_layout.png from build/gds/ota.gds, in the kit's layer colours
# run: klayout -zz -r layout/picture.py
import os
import pya

GDS = os.environ.get('OTA_GDS', 'build/gds/ota.gds')
PNG = os.environ.get('OTA_PNG', 'doc/ota_layout.png')
LYP = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp')

view = pya.LayoutView()
view.load_layout(GDS, 'sg13g2')
view.load_layer_props(LYP)
view.max_hier()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.zoom_fit()
view.save_image(PNG, 900, 900)
print(f'wrote {PNG}')
