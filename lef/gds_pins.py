# lef/gds_pins.py - what the layout says, for lef/check.tcl (read from the GDS, not from Magic):
#   klayout -zz -rd dir=DIR -rd cells="a b" -rd out=FILE -r lef/gds_pins.py
# Per cell: "bbox CELL x0 y0 x1 y1" (um; union over every layer of the flattened cell), every
# text of the top cell "label CELL NAME LAYER DATATYPE X Y" and every shape of the top cell on a
# pin datatype "pin CELL LAYER DATATYPE x0 y0 x1 y1" (the caller maps layers with the kit's map).
import pya
with open(out, "w") as f:
    for c in cells.split():
        ly = pya.Layout(); ly.read("%s/%s.gds" % (dir, c))
        top = ly.cell(c)
        if top is None:
            f.write("nocell %s\n" % c); continue
        box = pya.Box()
        for li in ly.layer_indexes():
            r = pya.Region(top.begin_shapes_rec(li))
            if not r.is_empty():
                box = box + r.bbox()
        b = box.to_dtype(ly.dbu)
        f.write("bbox %s %.3f %.3f %.3f %.3f\n" % (c, b.left, b.bottom, b.right, b.top))
        for li in ly.layer_indexes():
            info = ly.get_info(li)
            for s in top.shapes(li).each():
                if s.is_text():
                    t = s.dtext
                    f.write("label %s %s %d %d %.3f %.3f\n" % (c, t.string.replace(" ", "_"), info.layer, info.datatype, t.x, t.y))
                elif info.datatype == 2 and (s.is_box() or s.is_polygon() or s.is_path()):
                    bb = s.dbbox()
                    f.write("pin %s %d %d %.3f %.3f %.3f %.3f\n" % (c, info.layer, info.datatype, bb.left, bb.bottom, bb.right, bb.top))
