from pathlib import Path

import klayout.db as db

from .errors import LucidbandError

GDS_HEADER = b"\x00\x06\x00\x02"  # HEADER record, length 6


def load(gds_path, cell_name=None):
    path = Path(gds_path)
    if not path.is_file():
        raise LucidbandError(f"GDS file {path} does not exist")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise LucidbandError(f"{path} is not a GDS stream (it does not start with a HEADER record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LucidbandError(f"{path} is a garbled GDS stream: {error}") from None

    if cell_name is None:
        tops = layout.top_cells()
        if not tops:
            raise LucidbandError(f"{path} has no top cell")
        if len(tops) > 1:
            names = ", ".join(sorted(top.name for top in tops))
            raise LucidbandError(f"{path} has {len(tops)} top cells ({names}), so the cell to check must be named")
        cell = tops[0]
    else:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LucidbandError(f"{path} has no cell named {cell_name}")

    cell.flatten(True)
    return layout, cell
