# lef/gds_bbox.py - bounding box (um) of each GDS's top cell, for the LEF writer:
#   klayout -zz -rd dir=DIR -rd cells="a b" -rd out=FILE -r lef/gds_bbox.py
import pya
with open(out, "w") as f:
    for c in cells.split():
        ly = pya.Layout(); ly.read("%s/%s.gds" % (dir, c))
        b = ly.cell(c).dbbox()
        f.write("%s %.3f %.3f %.3f %.3f\n" % (c, b.left, b.bottom, b.right, b.top))
