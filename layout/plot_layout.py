# Picture of a layout

import pya

print("plot_layout: %s -> %s" % (gds, png))
view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# hide the implants, wells and markers, which cover the devices
for layer in view.each_layer():
    if layer.source_layer not in (1, 5, 8, 10, 30, 50, 67, 126, 36):
        layer.visible = False
view.zoom_fit()
view.save_image(png, 1000, 620)
