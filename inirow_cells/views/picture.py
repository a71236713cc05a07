"""Picture of one cell's layout, from its GDS, for the documents."""
from __future__ import annotations

import argparse
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as kdb
import klayout.lay as lay
import numpy as np

from ..checks.guard_ring import CheckError, read_top

# 300 KB read as 300,000 bytes
LIMIT_BYTES = 300_000
WIDTH = 1200
MARGIN = 0.03

# Pixel cap for thin cells
MAX_PIXELS = 25_000_000

# KLayout's built-in stipples
SOLID, HOLLOW, DOTS, LEFT_HATCH, RIGHT_HATCH, CROSS_HATCH = 0, 1, 3, 5, 9, 13

# SKY130 layers, bottom to top
STYLES: dict[tuple[int, int], tuple[str, int, int, int]] = {
    (64, 20): ("nwell", 0xF2E6C4, 0xB08A3E, DOTS),
    (93, 44): ("nsdm", 0xD8D8D8, 0xD8D8D8, HOLLOW),
    (94, 20): ("psdm", 0xD8D8D8, 0xD8D8D8, HOLLOW),
    (95, 20): ("npc", 0xD8D8D8, 0xD8D8D8, HOLLOW),
    (65, 20): ("diff", 0x8FD18F, 0x2E8B2E, SOLID),
    (65, 44): ("tap", 0x5FB8A0, 0x1F6F5A, SOLID),
    (66, 20): ("poly", 0xE0605A, 0xA02020, SOLID),
    (66, 44): ("licon", 0x303030, 0x000000, SOLID),
    (67, 20): ("li", 0x9467BD, 0x6A3D9A, LEFT_HATCH),
    (67, 44): ("mcon", 0x4B2C7A, 0x2A1050, SOLID),
    (68, 20): ("met1", 0x2F6FD6, 0x1A4599, RIGHT_HATCH),
    (68, 44): ("via", 0x12306E, 0x0A1A40, SOLID),
    (69, 20): ("met2", 0xE08A1E, 0xA05A00, LEFT_HATCH),
    (69, 44): ("via2", 0x7A3A00, 0x4A2000, SOLID),
    (70, 20): ("met3", 0x17A9B8, 0x0E6E78, CROSS_HATCH),
}

# Pins, labels, other layers
PIN, LABEL = 16, 5
OUTLINE = 0x808080
TEXT = 0x202020


class PictureError(Exception):
    pass


def read_cell(gds: Path) -> kdb.Layout:
    try:
        layout, top = read_top(gds)
    except CheckError as error:
        raise PictureError(str(error)) from None
    if top.dbbox().empty() or top.dbbox().area() == 0:
        raise PictureError(f"{gds}: cell {top.name} draws no area")
    return layout


def style(layer: int, datatype: int) -> tuple[int, int, int, int]:
    """(fill, frame, stipple, rank) of one GDS layer; rank orders the drawing."""
    if (layer, datatype) in STYLES:
        _, fill, frame, stipple = STYLES[(layer, datatype)]
        return fill, frame, stipple, list(STYLES).index((layer, datatype))
    if datatype == LABEL:
        return TEXT, TEXT, HOLLOW, len(STYLES) + 1
    drawn = STYLES.get((layer, 20))
    if datatype == PIN and drawn:
        return drawn[2], drawn[2], HOLLOW, len(STYLES)
    return OUTLINE, OUTLINE, HOLLOW, len(STYLES)


def add_layers(view: lay.LayoutView, layout: kdb.Layout) -> None:
    layers = [layout.get_info(index) for index in layout.layer_indexes()]
    layers.sort(key=lambda info: (style(info.layer, info.datatype)[3], info.layer, info.datatype))
    view.clear_layers()

    # Later entries of the list are drawn over earlier ones
    for info in layers:
        fill, frame, stipple, _ = style(info.layer, info.datatype)
        properties = lay.LayerProperties()
        properties.source_layer = info.layer
        properties.source_datatype = info.datatype
        properties.fill_color = fill
        properties.frame_color = frame
        properties.dither_pattern = stipple
        view.insert_layer(view.end_layers(), properties)


def render(layout: kdb.Layout, width: int) -> np.ndarray:
    """Pixels of the whole cell as 0xAARRGGBB, top row first."""
    box = layout.top_cell().dbbox()
    box = box.enlarged(MARGIN * max(box.width(), box.height()))
    height = max(1, round(width * box.height() / box.width()))
    if width * height > MAX_PIXELS:
        raise PictureError(f"{width} x {height} pixels, over {MAX_PIXELS}; try a smaller --width")

    # White page, no grid or ruler
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("grid-show-ruler", "false")
    view.set_config("text-color", f"#{TEXT:06x}")
    view.set_config("bitmap-oversampling", "1")

    # The view takes ownership of the layout: use it only through the view from here
    view.show_layout(layout, False)
    add_layers(view, layout)

    # Whole hierarchy, whole cell
    view.max_hier()
    view.zoom_box(box)
    pixels = view.get_pixels_with_options(width, height, 1, 1, 1.0, box)

    # 8-byte size header, then ARGB32 words
    return np.frombuffer(pixels.to_bytes(), dtype="<u4", offset=8).reshape(height, width)


def chunk(kind: bytes, data: bytes) -> bytes:
    return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data))


def png(pixels: np.ndarray) -> bytes:
    """A palette PNG where the picture has 256 colours or fewer, else an RGB one."""
    height, width = pixels.shape
    colours, index = np.unique(pixels, return_inverse=True)
    rgb = np.stack([(colours >> shift) & 0xFF for shift in (16, 8, 0)], axis=1).astype(np.uint8)

    # Palette or RGB
    if len(colours) <= 256:
        header = struct.pack(">IIBBBBB", width, height, 8, 3, 0, 0, 0)
        rows = index.reshape(height, width).astype(np.uint8)
        palette = chunk(b"PLTE", rgb.tobytes())
    else:
        header = struct.pack(">IIBBBBB", width, height, 8, 2, 0, 0, 0)
        rows = rgb[index.reshape(height, width)].reshape(height, width * 3)
        palette = b""

    # Unfiltered rows, deflated
    scanlines = np.hstack([np.zeros((height, 1), np.uint8), rows]).tobytes()
    return (b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + palette
            + chunk(b"IDAT", zlib.compress(scanlines, 9)) + chunk(b"IEND", b""))


def picture(gds: Path, out: Path, width: int = WIDTH) -> int:
    """Write the picture of the cell in gds to out; its size in bytes."""
    if width < 1:
        raise PictureError(f"width {width}: not a positive number of pixels")
    data = png(render(read_cell(gds), width))

    # Refused before writing, so that an oversized picture never replaces the one in doc/
    if len(data) >= LIMIT_BYTES:
        raise PictureError(f"{out}: {len(data)} bytes at {width} px wide, "
                           f"the documents take under {LIMIT_BYTES}; try a smaller --width")

    # Write
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_bytes(data)
    except OSError as error:
        raise PictureError(f"{out}: cannot write ({error.strerror})") from None
    return len(data)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m inirow_cells.views.picture")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=WIDTH, help="pixels, default %(default)s")
    args = parser.parse_args(argv)
    try:
        size = picture(args.gds, args.png, args.width)
    except PictureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.png}: {size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
