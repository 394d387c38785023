# ==================================================================================================
# shapes.py: boxes on the manufacturing grid, for the layout scripts
# ==================================================================================================
import klayout.db as db

GRID = 0.005


def snap(v):
    return round(v / GRID) * GRID


class Shapes:
    """Boxes snapped to the grid, drawn into one cell."""

    def __init__(self, cell):
        self.cell = cell

    def box(self, lay, x0, y0, x1, y1):
        x0, y0, x1, y1 = (snap(v) for v in (x0, y0, x1, y1))
        self.cell.shapes(lay).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, lay, x, y, size):
        self.box(lay, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
