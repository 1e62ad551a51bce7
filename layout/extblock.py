# EXTBlock over rppd bodies
#
# Run: klayout -zz -r layout/extblock.py -rd gds=build/gds/tia.gds
import sys

import pya

gds_path = globals().get("gds", "")
if not gds_path:
    sys.stderr.write("extblock.py: give -rd gds=FILE\n")
    sys.exit(2)

layout = pya.Layout()
layout.read(gds_path)
top = layout.top_cell()

# Cover each rppd body and its heads in their own cell with 0.2 um of margin, over the 0.18 um
# that the deck asks for, because Magic's GDS reader joins layers cell by cell
poly_layer = layout.layer(5, 0)
marker_layer = layout.layer(128, 0)
block_layer = layout.layer(111, 0)
bodies = 0
for cell in layout.each_cell():
    marker = pya.Region(cell.shapes(marker_layer))
    if marker.is_empty():
        continue
    found = (pya.Region(cell.shapes(poly_layer)).interacting(marker) + marker).merged()
    cell.shapes(block_layer).insert(found.sized(int(round(0.2 / layout.dbu))).merged())
    bodies += found.count()
if bodies == 0:
    sys.stderr.write("extblock.py: %s has no rppd body (no PolyRes over poly)\n" % gds_path)
    sys.exit(1)
layout.write(gds_path)
print("extblock.py: added EXTBlock over %d rppd bodies" % bodies)
