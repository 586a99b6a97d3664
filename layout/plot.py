"""Plot of a drawn block"""

import struct
import sys
from pathlib import Path
import zlib

import klayout.db as db
import klayout.lay as lay

# Layers shown, drawn purpose only: (layer, datatype, colour)
LAYERS = [
    (1, 0, 0x40C040),    # Activ
    (5, 0, 0xD02020),    # GatPoly
    (31, 0, 0xB0B0FF),   # NWell
    (8, 0, 0x3050FF),    # Metal1
    (10, 0, 0xC060FF),   # Metal2
    (30, 0, 0x30C0C0),   # Metal3
    (50, 0, 0xE0A000),   # Metal4
    (67, 0, 0x808080),   # Metal5
    (36, 0, 0xFF4040),   # MIM
    (126, 0, 0xF0E060),  # TopMetal1
]
WIDTH = 1200


# Name the scripts that made the image in a PNG text chunk after the header
def add_source(png, gds):
    source = f"layout/plot.py, from the GDS that layout/{Path(gds).stem}.tcl draws (make layout)"
    data = open(png, "rb").read()
    body = b"tEXt" + b"Software\0" + source.encode()
    chunk = struct.pack(">I", len(body) - 4) + body + struct.pack(">I", zlib.crc32(body))
    header_end = 8 + 12 + struct.unpack(">I", data[8:12])[0]
    open(png, "wb").write(data[:header_end] + chunk + data[header_end:])


# Write doc/CELL.png from the GDS of layout/CELL.tcl (make layout)
def main(gds, png):
    print(f"plotting {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds)
    view.max_hier()

    # Show only the main layers
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)

    # Size the image to the cell's aspect ratio
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(100, round(WIDTH * box.height() / box.width()))
    view.zoom_box(box.enlarged(db.DVector(2.0, 2.0)))
    view.save_image(png, WIDTH, height)
    add_source(png, gds)
    print(f"wrote {png} ({WIDTH} x {height})")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
