# ------------------------------------------------------------------------------
# render.py  KLayout batch pictures of the drawn cells
# ------------------------------------------------------------------------------
import argparse
import struct
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from pegsize import kits
from pegsize.layout import CELLS, KITS

LONG_SIDE    = 1600
MARGIN       = 0.03
OVERSAMPLING = 2
BACKGROUND   = "#000000"
PNG_HEAD     = b"\x89PNG\r\n\x1a\n"


class RenderError(RuntimeError):
    pass


@dataclass(frozen=True)
class Picture:
    cell: str
    path: Path
    left: float
    bottom: float
    right: float
    top: float
    pixels: tuple

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    @property
    def area(self):
        return self.width * self.height

    def line(self):
        return (f"{self.cell}: {self.path}, bounding box ({self.left:.3f}, {self.bottom:.3f}) to "
                f"({self.right:.3f}, {self.top:.3f}) um, {self.width:.3f} x {self.height:.3f} um, "
                f"area {self.area:.2f} um2")


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def layer_properties(kit_name):
    kit = kits.load(kit_name)
    path = kits.pdk_root() / kit.PDK / "libs.tech" / "klayout" / "tech" / f"{kit.PDK}.lyp"
    if not path.is_file():
        raise RenderError(f"no KLayout layer properties of {kit.PDK} at {path}")
    return path


def top_cell(layout, gds_path):
    tops = layout.top_cells()
    if not tops:
        raise RenderError(f"{gds_path} holds no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise RenderError(f"{gds_path} holds {len(tops)} top cells ({names})")

    # A cell of texts alone has a bounding box of zero area, which cannot set an aspect.
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise RenderError(f"top cell {tops[0].name} of {gds_path} has no drawn area")
    return tops[0], box


def image_size(width, height, long_side=LONG_SIDE):
    if width >= height:
        return long_side, max(1, round(long_side * height / width))
    return max(1, round(long_side * width / height)), long_side


# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------
def save(view, png_path, pixels):
    # Line width and resolution follow the oversampling, so the picture keeps
    # the stipples and text size of a plain screen image.
    view.save_image_with_options(str(png_path), pixels[0], pixels[1], OVERSAMPLING, OVERSAMPLING,
                                 1 / OVERSAMPLING, db.DBox(), False)


def png_size(png_path):
    try:
        with open(png_path, "rb") as stream:
            head = stream.read(24)
    except OSError as error:
        raise RenderError(f"no PNG written at {png_path} ({error.strerror})")
    if len(head) < 24 or head[:8] != PNG_HEAD or head[12:16] != b"IHDR":
        raise RenderError(f"{png_path} is not a PNG")
    return struct.unpack(">II", head[16:24])


def render(cell_name, gds_path, png_path, lyp_path, long_side=LONG_SIDE):
    gds_path, png_path = Path(gds_path), Path(png_path)
    if not gds_path.is_file():
        raise RenderError(f"no GDS at {gds_path}")

    # view and layout
    view = lay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    try:
        index = view.load_layout(str(gds_path), False)
    except RuntimeError as error:
        raise RenderError(f"{gds_path} is not readable: {error}")
    top, box = top_cell(view.cellview(index).layout(), gds_path)

    # Layers that the kit's file does not list are added with default colours,
    # so that no drawn shape is left out of the picture.
    view.load_layer_props(str(lyp_path), index, True)
    view.max_hier()
    margin = MARGIN * max(box.width(), box.height())
    view.zoom_box(box.enlarged(margin, margin))

    # picture
    pixels = image_size(box.width(), box.height(), long_side)
    png_path.parent.mkdir(parents=True, exist_ok=True)
    try:
        png_path.unlink(missing_ok=True)
        save(view, png_path, pixels)
    except (OSError, RuntimeError) as error:
        raise RenderError(f"no PNG written at {png_path}: {error}")
    written = png_size(png_path)
    if written != pixels:
        raise RenderError(f"{png_path} is {written[0]} x {written[1]} px, not {pixels[0]} x {pixels[1]} px")
    return Picture(cell_name, png_path, box.left, box.bottom, box.right, box.top, pixels)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pegsize.layout.render",
                                     description="Render the GDS of drawn cells into PNG with KLayout in batch.")
    parser.add_argument("--kit", required=True, choices=KITS)
    parser.add_argument("--build", default="build", help="folder of built files (default: build)")
    parser.add_argument("--cell", action="append",
                        help="cell to render (default: every cell that pegsize.layout draws)")
    args = parser.parse_args(argv)

    try:
        lyp_path = layer_properties(args.kit)
    except (kits.KitError, RenderError) as error:
        print(error, file=sys.stderr)
        return 1

    build = Path(args.build)
    status = 0
    for cell_name in args.cell or sorted(CELLS):
        gds_path = build / "gds" / args.kit / f"{cell_name}.gds"
        png_path = build / "figures" / args.kit / f"{cell_name}_layout.png"
        try:
            picture = render(cell_name, gds_path, png_path, lyp_path)
        except RenderError as error:
            print(f"{cell_name}: {error}", file=sys.stderr)
            status = 1
            continue
        print(picture.line())
    return status


if __name__ == "__main__":
    sys.exit(main())
