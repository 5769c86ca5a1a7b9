"""Reading a GDS file and its top cell for the checks (KLayout Python)."""

import klayout.db as kdb


def load(path, top, error):
    """The layout and its top cell, named or the only one; error is the exception class to raise."""
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except Exception as problem:
        raise error(f"cannot read {path}: {problem}") from problem
    if top is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise error(f"{path} has {len(tops)} top cells; name the one to check")
        return layout, tops[0]
    cell = layout.cell(top)
    if cell is None:
        raise error(f"{path} has no cell named {top}")
    return layout, cell
