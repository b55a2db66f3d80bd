# Writes doc/ppf_stage3_layout.png from the built GDS:
#   make layout
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r doc/ppf_stage3_layout.py
import os

import klayout.lay as lay

GDS = 'build/gds/ppf_stage3.gds'
PNG = 'doc/ppf_stage3_layout.png'
LAYER_PROPERTIES = os.path.join(os.environ['KLAYOUT_PATH'], 'tech', 'sg13g2.lyp')

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'true')
view.zoom_fit()
view.save_image(PNG, 640, 880)
