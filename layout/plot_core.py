import os
import struct
import sys
import zlib

import klayout.lay as lay

WIDTH = 960
HEIGHT = 740
COMMENT = "made by layout/plot_core.py (make layout-png) from build/aroref_core.gds"


def add_comment(path, text):
    # a tEXt chunk after IHDR records where the picture came from
    with open(path, "rb") as handle:
        data = handle.read()
    body = b"Comment\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    end_of_header = 8 + 8 + 13 + 4
    with open(path, "wb") as handle:
        handle.write(data[:end_of_header] + chunk + data[end_of_header:])


def main(gds, png):
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, 0)
    view.load_layer_props(layers)
    # the kit's bipolar cell labels its terminals on li, which would cover the array
    for layer in view.each_layer():
        if layer.source_layer == 67 and layer.source_datatype == 5:
            layer.visible = False
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    add_comment(png, COMMENT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_core.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
