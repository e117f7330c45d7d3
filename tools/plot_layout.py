"""Write a PNG of a drawn cell from the GDS that `signoff extract` leaves in build/extracted/.

Run with $PYTHON_EXE, which has the klayout module:
    $PYTHON_EXE tools/plot_layout.py elbtherm_sensor doc/sensor_layout.png
"""
import os
import sys

import klayout.lay as lay

cell = sys.argv[1]
png = sys.argv[2] if len(sys.argv) > 2 else f"doc/{cell.removeprefix('elbtherm_')}_layout.png"
gds = sys.argv[3] if len(sys.argv) > 3 else f"build/extracted/{cell}.gds"

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 900)
