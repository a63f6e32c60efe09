# flow/damage_gds.py -- planted DRC fault for tests/test_block.sh: copies a
# GDS and adds two met1 (68/20) squares 0.10 um apart (met1.2 wants 0.14)
# into the top cell, in an empty corner of the die.
#   klayout -b -r flow/damage_gds.py -rd input=IN.gds -rd output=OUT.gds -rd top=TOP
import pya
ly = pya.Layout()
ly.read(input)
top_cell = ly.cell(top)
li = ly.layer(68, 20)
dbu = ly.dbu
def box(x0, y0, x1, y1):
    return pya.Box(int(round(x0/dbu)), int(round(y0/dbu)), int(round(x1/dbu)), int(round(y1/dbu)))
top_cell.shapes(li).insert(box(0.2, 0.2, 0.6, 0.6))
top_cell.shapes(li).insert(box(0.7, 0.2, 1.1, 0.6))
ly.write(output)
