"""Renders the core's GDS to a PNG with the kit's layer colours.

    klayout -b -r layout/plot_layout.py -rd gds=build/gds/hakra_core.gds -rd lyp=.../sg13g2.lyp -rd png=doc/hakra_core_layout.png
"""

import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(gds, 0)  # noqa: F821 -- set by klayout -rd gds=...
view.load_layer_props(lyp)  # noqa: F821
view.max_hier()
view.zoom_fit()
view.save_image(png, 800, 720)  # noqa: F821
print(f"plot_layout: wrote {png}")  # noqa: F821
