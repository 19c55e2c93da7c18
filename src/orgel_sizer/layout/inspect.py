"""Measurements on a built dac_core GDS."""

from pathlib import Path
import re

import klayout.db as db

from ..tools import ToolError
from .assemble import GRID

BRANCH_CELL = re.compile(r"^dac_core_(unit\d+|ref)_(main|res)$")
MATCHED_PARTS = ("main", "res")


def read(gds):
    gds = Path(gds)
    if not gds.is_file():
        raise ToolError(f"{gds} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ToolError(f"cannot read {gds}: {error}") from None
    top = layout.cell("dac_core")
    if top is None:
        raise ToolError(f"{gds} has no cell dac_core")
    return layout, top


def placements(gds):
    """{(branch, part): [box of each placed piece]} for the matched parts of every branch."""
    layout, top = read(gds)
    pieces = {}
    for instance in top.each_inst():
        match = BRANCH_CELL.match(instance.cell.name)
        if match:
            pieces.setdefault((match.group(1), match.group(2)), []).append(instance.dbbox())
    if not pieces:
        raise ToolError(f"{gds} places no branch cells (dac_core_unitN_main and the like)")
    return pieces


def centroid_offsets(pieces):
    """Offset of each branch part's centroid from the centre of the array that this part forms."""
    centres = {}
    for part in {part for _, part in pieces}:
        array = db.DBox()
        for (branch, each), boxes in pieces.items():
            if each == part:
                for box in boxes:
                    array += box
        centres[part] = array.center()
    offsets = {}
    for (branch, part), boxes in pieces.items():
        x = sum(box.center().x for box in boxes) / len(boxes)
        y = sum(box.center().y for box in boxes) / len(boxes)
        offsets[(branch, part)] = (x - centres[part].x, y - centres[part].y)
    return offsets


def centroid_misses(pieces, tolerance=GRID):
    """Branch parts whose centroid lies further than tolerance from their array's centre, worst first."""
    expected = {(branch, part) for branch, _ in pieces for part in MATCHED_PARTS}
    misses = [f"{branch} {part}: not placed" for branch, part in sorted(expected - set(pieces))]
    offsets = centroid_offsets(pieces)
    far = [(max(abs(dx), abs(dy)), key, dx, dy) for key, (dx, dy) in offsets.items()
           if max(abs(dx), abs(dy)) > tolerance + 1e-9]
    for distance, (branch, part), dx, dy in sorted(far, key=lambda item: item[0], reverse=True):
        misses.append(f"{branch} {part}: centroid off the array centre by ({dx:+.4f}, {dy:+.4f}) um")
    return misses
