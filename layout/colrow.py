# ==================================================================================================
# colrow.py: four column slices abutted, a test row
# ==================================================================================================
import sys

import klayout.db as db

PITCH  = 11.52          # slice pitch in the core, one slice a bit
SLICES = 4

source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/colslice.gds"
out    = sys.argv[2] if len(sys.argv) > 2 else "build/layout/colrow.gds"

ly = db.Layout()
ly.read(source)
slice_cell = ly.cell("colslice")
row = ly.create_cell("colrow")
row.insert(db.DCellInstArray(slice_cell.cell_index(), db.DTrans(),
                             db.DVector(PITCH, 0), db.DVector(), SLICES, 1))
ly.write(out)
print(f"colrow: {SLICES} slices at {PITCH:.2f} um, {row.dbbox()}, {out}")
