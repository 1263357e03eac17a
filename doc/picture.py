#!/usr/bin/env python3
import argparse
import math
import struct
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LIMIT_BYTES = 200_000
DEFAULT_WIDTH = 1000
MIN_WIDTH = 200
MAX_WIDTH = 4000
HEIGHT_LIMIT = 2  # times the width, so a long resistor is drawn narrower instead of as a strip
MARGIN = 0.03  # of the cell's longer side
SHRINK_MAX = 0.9  # per redraw

GDS_HEADER = b"\x00\x06\x00\x02"
PIXEL_OFFSET = 8  # width and height come first in PixelBuffer.to_bytes
WHITE = 0xFFFFFF
BLACK = 0x000000
SOLID = 0  # KLayout stipple indices
HOLLOW = 1


# STIPPLES
def rows(pattern):
    return "\n".join(pattern)


def shifted(pattern, count):
    return [row[count:] + row[:count] for row in pattern]


LEFT = ["*.......", ".*......", "..*.....", "...*....", "....*...", ".....*..", "......*.", ".......*"]
RIGHT = list(reversed(LEFT))
CROSS = ["*.......", ".*.....*", "..*...*.", "...*.*..", "....*...", "...*.*..", "..*...*.", ".*.....*"]
HORIZONTAL = ["********"] + ["........"] * 7
VERTICAL = ["*......."] * 8
DOTS = ["*...", "....", "..*.", "...."]

# LAYERS
# Drawn bottom to top. Every layer gets a flat fill and a stipple, each mixed into the picture
# below it at its own opacity, and then an opaque outline. The metals above met1 stay faint,
# so the devices under them can still be read.
LAYERS = [  # name, layer, datatype, colour, fill opacity, stipple, stipple opacity, outline
    ("nwell", 64, 20, 0xB89800, 0.10, None, 0.0, 0xA08800),
    ("diff", 65, 20, 0x20A030, 0.30, None, 0.0, 0x187020),
    ("tap", 65, 44, 0x008080, 0.25, DOTS, 0.8, 0x006060),
    ("poly", 66, 20, 0xD02020, 0.15, LEFT, 1.0, 0xA01010),
    ("poly resistor", 66, 13, 0xE07000, 0.15, CROSS, 0.8, 0xC06000),
    ("rpm", 86, 20, 0xE07000, 0.05, None, 0.0, 0xC06000),
    ("li1", 67, 20, 0x7040C0, 0.12, RIGHT, 0.8, 0x6030A0),
    ("met1", 68, 20, 0x2050E0, 0.15, shifted(LEFT, 4), 0.8, 0x1840B0),
    ("met2", 69, 20, 0xD020A0, 0.10, shifted(RIGHT, 4), 0.5, 0xA01880),
    ("met3", 70, 20, 0x109090, 0.10, HORIZONTAL, 0.5, 0x087070),
    ("capm", 89, 44, 0xD09000, 0.12, CROSS, 0.5, 0xA07000),
    ("met4", 71, 20, 0x805030, 0.08, VERTICAL, 0.45, 0x603818),
]


class PictureError(Exception):
    pass


# INPUT
def read_top(gds):
    path = Path(gds)
    if not path.exists():
        raise PictureError(f"{gds}: no such GDS file")
    if not path.is_file():
        raise PictureError(f"{gds}: not a file")
    try:
        with path.open("rb") as stream:
            head = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise PictureError(f"{gds}: cannot read: {error.strerror}")
    if head != GDS_HEADER:
        raise PictureError(f"{gds}: not a GDS file (it does not begin with a HEADER record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PictureError(f"{gds}: unreadable GDS: {str(error).removesuffix(' in Layout.read')}")

    tops = layout.top_cells()
    if not tops:
        raise PictureError(f"{gds}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise PictureError(f"{gds}: {len(tops)} top cells ({names}), expected exactly one")
    return layout, tops[0]


def drawn_layers(layout, top):
    drawn = []
    for entry in LAYERS:
        index = layout.find_layer(entry[1], entry[2])
        if index is not None and not top.bbox_per_layer(index).empty():
            drawn.append(entry)
    return drawn


# SIZE
def frame_box(cell_box):
    margin = MARGIN * max(cell_box.width(), cell_box.height())
    return cell_box.enlarged(margin, margin)


def image_size(box, width):
    height = min(round(width * box.height() / box.width()), HEIGHT_LIMIT * width)
    return width, max(height, 1)


# DRAWING
# Each layer is rendered alone in black on white, and that mask decides where its colour is
# mixed in. The masks must be pure black and white, so they are rendered without oversampling.

def pixel_bytes(pixels):
    """PixelBuffer.to_bytes: width and height as 32-bit words, then every pixel, row by row."""
    if hasattr(pixels, "to_bytes"):
        return pixels.to_bytes()
    # KLayout 0.30 has no to_bytes, so the same bytes are read a pixel at a time (about 0.4 s
    # for 1000 by 740 pixels).
    width, height = pixels.width(), pixels.height()
    values = [pixels.pixel(x, y) for y in range(height) for x in range(width)]
    return struct.pack(f"<II{len(values)}I", width, height, *values)


def pixel_buffer(data):
    """PixelBuffer.from_bytes, with the same fallback."""
    if hasattr(lay.PixelBuffer, "from_bytes"):
        return lay.PixelBuffer.from_bytes(data)
    width, height = struct.unpack_from("<II", data)
    values = struct.unpack_from(f"<{width * height}I", data, 8)
    pixels = lay.PixelBuffer(width, height)
    for y in range(height):
        row = y * width
        for x in range(width):
            pixels.set_pixel(x, y, values[row + x])
    return pixels

class Painter:
    def __init__(self, layout, top, layers):
        self.layers = layers
        self.view = lay.LayoutView()
        for key, value in [("background-color", "#ffffff"), ("grid-visible", "false"),
                           ("grid-show-ruler", "false"), ("text-visible", "false")]:
            self.view.set_config(key, value)
        self.cellview = self.view.show_layout(layout, False)
        self.view.cellview(self.cellview).cell = top
        self.view.max_hier()
        self.stipples = {}
        for entry in layers:
            pattern = entry[5]
            if pattern and rows(pattern) not in self.stipples:
                self.stipples[rows(pattern)] = self.view.add_stipple(f"picture{len(self.stipples)}", rows(pattern))

    def render(self, styles, box, size):
        self.view.clear_layers()
        for layer, datatype, fill, outline, stipple in styles:
            node = lay.LayerPropertiesNode()
            node.source = f"{layer}/{datatype}@{self.cellview + 1}"
            node.fill_color = fill
            node.frame_color = outline
            node.dither_pattern = stipple
            node.width = 1
            self.view.insert_layer(self.view.end_layers(), node)
        pixels = self.view.get_pixels_with_options(size[0], size[1], 1, 1, 0, box)
        return pixel_bytes(pixels)

    def picture(self, box, size):
        image = self.render([], box, size)
        composer = Composer(len(image))
        for _, layer, datatype, colour, fill_opacity, pattern, stipple_opacity, _ in self.layers:
            solid = self.render([(layer, datatype, BLACK, BLACK, SOLID)], box, size)
            image = composer.mix(image, solid, colour, fill_opacity)
            if pattern:
                stipple = self.stipples[rows(pattern)]
                hatch = self.render([(layer, datatype, BLACK, WHITE, stipple)], box, size)
                image = composer.mix(image, hatch, colour, stipple_opacity)

        # Outlines
        outlines = [(entry[1], entry[2], entry[7], entry[7], HOLLOW) for entry in self.layers]
        drawn = self.render(outlines, box, size)
        mask = self.render([(layer, datatype, BLACK, BLACK, HOLLOW) for layer, datatype, *_ in outlines], box, size)
        image = composer.select(drawn, image, mask)
        return pixel_buffer(image).to_png_data()


# Pixels are blended as whole buffers: a lookup table per colour channel, then a choice
# between two buffers by bitwise operations on them taken as one integer each.
class Composer:
    def __init__(self, length):
        self.length = length - PIXEL_OFFSET
        self.ones = (1 << (8 * self.length)) - 1

    def select(self, painted, plain, mask):
        """painted where the mask is black, plain where it is white"""
        painted_value = int.from_bytes(painted[PIXEL_OFFSET:], "little")
        plain_value = int.from_bytes(plain[PIXEL_OFFSET:], "little")
        white = int.from_bytes(mask[PIXEL_OFFSET:], "little")
        chosen = (painted_value & (self.ones ^ white)) | (plain_value & white)
        return plain[:PIXEL_OFFSET] + chosen.to_bytes(self.length, "little")

    def mix(self, image, mask, colour, opacity):
        if opacity <= 0:
            return image
        tinted = bytearray(image)
        for channel in range(3):  # blue, green, red
            target = (colour >> (8 * channel)) & 0xFF
            table = bytes(round(value + (target - value) * opacity) for value in range(256))
            start = PIXEL_OFFSET + channel
            tinted[start::4] = tinted[start::4].translate(table)
        return self.select(bytes(tinted), image, mask)


def draw(gds, png, width=DEFAULT_WIDTH, limit=LIMIT_BYTES):
    if Path(png).resolve() == Path(gds).resolve():
        raise PictureError(f"{png}: the picture would overwrite its GDS")
    layout, top = read_top(gds)
    layers = drawn_layers(layout, top)
    if not layers:
        raise PictureError(f"{gds}: top cell {top.name} has no shape on a drawn layer")
    box = frame_box(top.dbbox())
    painter = Painter(layout, top, layers)

    # Smaller until it fits
    while True:
        size = image_size(box, width)
        data = painter.picture(box, size)
        if len(data) <= limit:
            break
        smaller = int(width * min(SHRINK_MAX, 0.95 * math.sqrt(limit / len(data))))
        if smaller < MIN_WIDTH:
            raise PictureError(f"{gds}: the {size[0]} x {size[1]} px picture takes {len(data)} bytes, "
                               f"over the {limit} byte limit, and {MIN_WIDTH} px is the narrowest drawn")
        width = smaller

    try:
        Path(png).write_bytes(data)
    except OSError as error:
        raise PictureError(f"{png}: cannot write: {error.strerror}")
    return size, len(data)


def main():
    parser = argparse.ArgumentParser(description="Draw the top cell of a GDS to a PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=DEFAULT_WIDTH, metavar="PIXELS")
    arguments = parser.parse_args()
    if not MIN_WIDTH <= arguments.width <= MAX_WIDTH:
        parser.error(f"--width must be from {MIN_WIDTH} to {MAX_WIDTH}")

    try:
        (width, height), length = draw(arguments.gds, arguments.png, arguments.width)
    except PictureError as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    print(f"picture: {arguments.png} {width} x {height} px, {length} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
