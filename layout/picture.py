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
box = view.cellview(0).cell.dbbox()
# the longer side is 900 pixels
scale = 900 / max(box.width(), box.height())
width, height = max(200, round(scale * box.width())), max(200, round(scale * box.height()))
view.save_image_with_options(PNG, width, height, 0, 0, 0, box.enlarged(1.0, 1.0), False)
print(f'wrote {PNG}')
