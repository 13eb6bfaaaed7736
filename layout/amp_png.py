# ------------------------------------------------------------------------------
# amp_png.py      picture of the drawn amplifier for the docs
# ------------------------------------------------------------------------------

import argparse
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

# GDS layer, colour, stipple
LAYERS = [
    ((64, 20), 0xc8c8a0, 1),     # nwell
    ((65, 20), 0x40a040, 0),     # diffusion
    ((66, 20), 0xd03030, 0),     # poly
    ((67, 20), 0x9060c0, 1),     # local interconnect
    ((68, 20), 0x3060e0, 1),     # metal 1
    ((69, 20), 0xe09020, 1),     # metal 2
    ((70, 20), 0x20b0b0, 1),     # metal 3
    ((71, 20), 0xb02080, 1),     # metal 4
    ((89, 44), 0x606060, 1),     # MIM top plate
]


NOTE = b"Comment\0written by make layout (layout/amp_png.py) from build/layout/amp.gds"


def add_note(path):
    """Insert a text chunk after the header, so the picture says how it was made."""
    data = open(path, "rb").read()
    if data[:8] != b"\x89PNG\r\n\x1a\n" or data[12:16] != b"IHDR":
        sys.exit(f"{path}: not a PNG")
    end = 8 + 8 + struct.unpack(">I", data[8:12])[0] + 4
    chunk = struct.pack(">I", len(NOTE)) + b"tEXt" + NOTE
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + NOTE))
    open(path, "wb").write(data[:end] + chunk + data[end:])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=320)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, False)
    layout = view.cellview(index).layout()
    if layout.top_cell() is None:
        sys.exit(f"{args.gds}: no top cell")

    view.clear_layers()
    for (number, datatype), colour, stipple in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@{index + 1}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)
    view.max_hier()

    box = layout.top_cell().dbbox()
    height = int(args.width * box.height() / box.width())
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image(args.png, args.width, height)
    add_note(args.png)


if __name__ == "__main__":
    main()
