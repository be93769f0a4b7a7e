#!/usr/bin/env python3
"""DQS delay line picture"""
import os
import sys

import klayout.lay as lay

# Render the drawn line with the kit's layer colours
gds = sys.argv[1] if len(sys.argv) > 1 else 'build/layout/dqs_dly.gds'
png = sys.argv[2] if len(sys.argv) > 2 else 'doc/dqs_dly_layout.png'
lyp = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'sky130A/libs.tech/klayout/tech/sky130A.lyp')
view = lay.LayoutView()
view.load_layout(gds, True)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
print('dqs_dly_render: writing', png)
view.save_image(png, 1800, 1000)
