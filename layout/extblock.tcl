# EXTBlock for the rppd resistors of a written GDS
# Magic writes rppd without EXTBlock (111/0), which the kit's deck requires
# around the resistor poly (Rppd.d), so it is added with KLayout after gds write.
proc add_extblock {gds} {
    exec $::env(PYTHON_EXE) -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
block = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        poly = db.Region(cell.shapes(layout.layer(5, 0))) + db.Region(cell.shapes(layout.layer(128, 0)))
        cell.shapes(block).insert(poly.merged().sized(180))
layout.write(sys.argv[1])
} $gds
}
