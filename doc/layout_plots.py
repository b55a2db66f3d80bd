# Writes the layout PNGs in doc/ from the built GDS:
#   make layout
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r doc/layout_plots.py
import os

import klayout.lay as lay

SIZES = {'ppf_stage3': (640, 880), 'ppf_bias': (1000, 560)}  # pixels, near each block's aspect
LAYER_PROPERTIES = os.path.join(os.environ['KLAYOUT_PATH'], 'tech', 'sg13g2.lyp')

for cell, (width, height) in SIZES.items():
    view = lay.LayoutView()
    view.load_layout('build/gds/%s.gds' % cell, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.set_config('text-visible', 'true')
    view.zoom_fit()
    view.save_image('doc/%s_layout.png' % cell, width, height)
