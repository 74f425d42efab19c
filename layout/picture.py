# doc/CELL_layout.png from build/gds/CELL.gds, in the kit's layer colours
# run: CELL=ota klayout -zz -r layout/picture.py
import os
import pya

CELL = os.environ['CELL']
GDS = f'build/gds/{CELL}.gds'
PNG = f'doc/{CELL}_layout.png'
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
