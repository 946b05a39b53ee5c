# Draws a built layout as a PNG for doc/, such as doc/lna_core.png from build/layout/lna_core.gds.
# Run as: klayout -zz -r layout/snapshot.py -rd gds=build/layout/lna_core.gds -rd png=doc/lna_core.png [-rd size=WIDTH -rd height=HEIGHT]
import pya

view = pya.LayoutView()
view.load_layout(gds, True)  # noqa: F821
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, int(size) if "size" in globals() else 1200, int(height) if "height" in globals() else 800)  # noqa: F821
