"""Row template read from the IHP SG13G2 standard-cell kit."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from evelm.draw import ACTIV, BOUNDARY, CONT, METAL1, NWELL, PSD

LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
SITE = "CoreSite"
REFERENCE = "sg13g2_inv_1"


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Band:
    """A full-width strip: x edges relative to 0 and to the cell width."""

    left: float
    right_overhang: float
    bottom: float
    top: float

    def box(self, width):
        return (self.left, self.bottom, width + self.right_overhang, self.top)


@dataclass(frozen=True)
class Template:
    site_width: float
    height: float
    rails: tuple
    taps: tuple
    psd: tuple
    nwell: Band
    cont_size: float
    cont_pitch: float
    cont_offset: float
    tap_cont_rows: tuple

    def width(self, sites):
        return round(sites * self.site_width, 3)


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise KitError(f"no ihp-sg13g2 kit under PDK_ROOT={root}")
    return kit


def read_site(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"cannot read LEF {path}: {error}") from None
    match = re.search(rf"^\s*SITE\s+{SITE}\b(.*?)^\s*END\s+{SITE}\b", text, re.S | re.M)
    if not match:
        raise KitError(f"SITE {SITE} not found in {path}")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", match.group(1))
    if not size:
        raise KitError(f"SITE {SITE} in {path} has no SIZE")
    return float(size.group(1)), float(size.group(2))


def boxes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    # Horizontal slabs, so that a rail and the source straps drawn onto it come apart.
    region = kdb.Region(cell.begin_shapes_rec(index)).merged().decompose_trapezoids_to_region()
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]


def read_reference(path):
    if not Path(path).is_file():
        raise KitError(f"GDS not found: {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        message = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise KitError(f"cannot read GDS {path}: {message}") from None
    cell = layout.cell(REFERENCE)
    if cell is None:
        raise KitError(f"cell {REFERENCE} not found in {path}")
    return layout, cell


def load():
    kit = kit_root()
    site_width, height = read_site(kit / LEF)
    layout, cell = read_reference(kit / GDS)
    outline = boxes(layout, cell, BOUNDARY)
    if not outline:
        raise KitError(f"{REFERENCE} in {GDS} has no prBoundary")
    width = outline[0].right

    def band(box):
        return Band(box.left, box.right - width, box.bottom, box.top)

    try:
        # rails cross both cell sides
        metal = [box for box in boxes(layout, cell, METAL1) if box.left <= 0 and box.right >= width]
        rails = tuple(sorted((band(box) for box in metal), key=lambda item: item.bottom))
        activ = [box for box in boxes(layout, cell, ACTIV) if box.left <= 0 and box.right >= width]
        taps = tuple(sorted((band(box) for box in activ), key=lambda item: item.bottom))
        psd = tuple(sorted((band(box) for box in boxes(layout, cell, PSD)), key=lambda item: item.bottom))
        nwell = band(boxes(layout, cell, NWELL)[0])
        tap_contacts = [
            box for box in (c.to_dtype(layout.dbu) for c in
                            kdb.Region(cell.begin_shapes_rec(layout.find_layer(*CONT))).each())
            for box in [box.bbox()]
            if any(tap.bottom <= box.bottom and box.top <= tap.top for tap in taps)
        ]
        lefts = sorted({round(box.left, 3) for box in tap_contacts})
        rows = tuple(sorted({round(box.bottom, 3) for box in tap_contacts}))
        size = round(tap_contacts[0].width(), 3)
        pitch = round(lefts[1] - lefts[0], 3)
    except (IndexError, TypeError) as error:
        raise KitError(f"{REFERENCE} in {GDS} lacks rails, taps or wells ({error})") from None
    if len(rails) != 2 or len(taps) != 2:
        raise KitError(f"{REFERENCE} in {GDS} does not have two rails and two taps")
    return Template(site_width, height, rails, taps, psd, nwell, size, pitch, lefts[0], rows)
