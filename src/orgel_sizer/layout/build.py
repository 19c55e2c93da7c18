"""orgel-sizer layout: device cells from Magic, assembly in klayout.db, one GDS in build/gds."""

from pathlib import Path
import time

import klayout.db as db

from .. import sizes as sizes_module
from ..tools import ToolError, staged
from . import assemble, magic


def read_cells(layout, gds_files):
    cells = {}
    for name, path in gds_files.items():
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise ToolError(f"cannot read the GDS of {name} ({path}): {error}") from None
        cell = layout.cell(name)
        if cell is None or cell.bbox().empty():
            raise ToolError(f"{path} holds no cell {name} with geometry")
        cells[name] = cell
    return cells


def build(sizes_path, out, work=None):
    started = time.monotonic()
    sizes = sizes_module.load(sizes_path)
    out = Path(out)
    work = Path(work) if work else out.parent.parent / "layout" / out.stem
    gds_files = magic.draw(sizes, work)

    layout = db.Layout()
    layout.dbu = 0.001
    cells = read_cells(layout, gds_files)
    top = assemble.assemble(layout, cells)

    with staged(out) as scratch:
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.select_cell(top.cell_index())
        layout.write(str(scratch), options)
    box = top.dbbox()
    print(f"wrote {out}: {box.width():.2f} x {box.height():.2f} um = {box.width() * box.height():.0f} um2 "
          f"in {time.monotonic() - started:.1f} s")
    return out
