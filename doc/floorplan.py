"""Floorplan picture of keel_iref, drawn by KLayout from build/gds/keel_iref.gds into doc/keel_iref_floorplan.png."""

import argparse
import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as kdb
import klayout.lay as lay

# subcells as outlines with their names, and the top cell's own wiring and capacitor
SHOWN = {"Metal3": (30, 0), "Metal4": (50, 0), "MIM": (36, 0), "TopMetal1": (126, 0)}
COLOURS = {"Metal3": 0x3060d0, "Metal4": 0x20a040, "MIM": 0xd08020, "TopMetal1": 0xa04090}


def _note(png, text):
    """A tEXt chunk after the header, which says where the picture comes from."""
    data = Path(png).read_bytes()
    body = b"Comment\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    header_end = 8 + 4 + 4 + 13 + 4
    Path(png).write_bytes(data[:header_end] + chunk + data[header_end:])


def draw(gds, png, width):
    layout = kdb.Layout()
    layout.read(str(gds))
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("cell-box-text-font", "1")
    view.show_layout(layout, False)
    view.min_hier_levels = 0
    view.max_hier_levels = 1
    view.clear_layers()
    for name, (number, datatype) in SHOWN.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}"
        props.name = name
        props.fill_color = COLOURS[name]
        props.frame_color = COLOURS[name]
        props.dither_pattern = 5 if name in ("MIM", "TopMetal1") else 0
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds/keel_iref.gds")
    parser.add_argument("--out", default="doc/keel_iref_floorplan.png")
    parser.add_argument("--width", type=int, default=900, help="picture width in pixels")
    args = parser.parse_args(argv)
    if not Path(args.gds).is_file():
        print(f"floorplan: {args.gds} is missing; run `power-keel iref` first", file=sys.stderr)
        return 2
    draw(args.gds, args.out, args.width)
    _note(args.out, f"written by doc/floorplan.py from {args.gds}; do not edit")
    print(f"floorplan: wrote {args.out}, {os.path.getsize(args.out)} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
