from pathlib import Path

import klayout.db as kdb

GDS_HEADER = b"\x00\x06\x00\x02"


class GdsError(Exception):
    pass


def read_gds(path):
    path = Path(path)
    if not path.is_file():
        raise GdsError(f"GDS {path} does not exist")
    try:
        with path.open("rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise GdsError(f"cannot read GDS {path}: {error}") from None
    if header != GDS_HEADER:
        raise GdsError(f"garbled GDS {path}: it does not start with a HEADER record")

    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GdsError(f"garbled GDS {path}: {str(error).splitlines()[0]}") from None
    return layout


def read_layout(path, cell):
    layout = read_gds(path)
    if not layout.has_cell(cell):
        tops = ", ".join(sorted(top.name for top in layout.top_cells())) or "none"
        raise GdsError(f"{path} has no cell {cell} (top cells: {tops})")
    return layout, layout.cell(cell)

