#------------------------------------------------------------------------------
# plot_layout.py  writes the layout plot of integrator 1
#------------------------------------------------------------------------------
import os
import struct
import sys
import zlib

import klayout.lay as lay

WIDTH, HEIGHT = 900, 560

gds, png = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)

# Generator note in a tEXt chunk, after the 33 bytes of signature and header
with open(png, "rb") as image:
    data = image.read()
note = b"Comment\0Written by layout/plot_layout.py from " + gds.encode()
chunk = struct.pack(">I", len(note)) + b"tEXt" + note + struct.pack(">I", zlib.crc32(b"tEXt" + note))
with open(png, "wb") as image:
    image.write(data[:33] + chunk + data[33:])
