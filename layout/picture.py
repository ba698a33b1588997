import os

import klayout.lay as lay

GDS = globals().get("gds", "build/layout/okeba_core.gds")
PNG = globals().get("png", "doc/okeba_core_layout.png")
WIDTH = int(globals().get("width", 900))
HEIGHT = int(globals().get("height", 1150))
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
HIDDEN = ("40/0", "51/0", "52/0", "63/0", "128/0", "129/0")  # marker, heat and text layers, MIM vias
PURPOSES = ("/2", "/25")                                       # pins and labels


def hidden(source):
    layer = source.split("@")[0]
    return layer.startswith(HIDDEN) or layer.endswith(PURPOSES)


view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(GDS, True)
view.load_layer_props(LAYER_PROPERTIES)
layers = view.begin_layers()
while not layers.at_end():
    properties = layers.current()
    if hidden(properties.source):
        properties.visible = False
        view.set_layer_properties(layers, properties)
    layers.next()
view.max_hier()
view.zoom_fit()
view.save_image(PNG, WIDTH, HEIGHT)
