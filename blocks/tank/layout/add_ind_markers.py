# add_ind_markers.py -- add the kit's inductor recognition layers to the spiral GDS written by spiral.tcl.
# Usage: $PYTHON_EXE add_ind_markers.py <gds>   (edits the file in place; it lives in build/tank/)
# Adds, for each TopMetal2 port label LA/LB (134/25 text written by Magic): an IND pin box (27/2) equal to the
# w x w lead end, an IND text (27/25) with the same name, and one TEXT (63/0) "inductor2" inside the IND
# marker (27/0) so the kit's KLayout LVS (ind_derivations.lvs) extracts an "inductor" device.
import sys
import klayout.db as db

path = sys.argv[1]
ly = db.Layout()
ly.read(path)
top = ly.top_cell()
li = lambda l, d: ly.layer(l, d)
tm2, tm2txt = li(134, 0), li(134, 25)
indpin, indtxt, txt, ind = li(27, 2), li(27, 25), li(63, 0), li(27, 0)
tm2reg = db.Region(top.begin_shapes_rec(tm2))
n = 0
for sh in top.shapes(tm2txt).each():
    if not sh.is_text() or sh.text_string not in ("LA", "LB"):
        continue
    pt = db.Point(sh.text.x, sh.text.y)
    # the lead end: the TM2 polygon piece within one line width of the label
    probe = db.Region(db.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1))
    piece = tm2reg.interacting(probe)
    bb = piece.bbox()
    wdb = None
    # pin = the lower square of the lead (lead width x lead width), on the marker edge
    lead = (tm2reg & db.Region(db.Box(pt.x - 20000, bb.bottom, pt.x + 20000, pt.y + 1))).merged()
    for poly in lead.each():
        if poly.bbox().contains(pt):
            lb = poly.bbox()
            wdb = lb.width()
            top.shapes(indpin).insert(db.Box(lb.left, lb.bottom, lb.right, lb.bottom + wdb))
    if wdb is None:
        sys.exit("add_ind_markers: no lead found under label " + sh.text_string)
    top.shapes(indtxt).insert(db.Text(sh.text_string, db.Trans(pt)))
    n += 1
if n != 2:
    sys.exit("add_ind_markers: expected labels LA and LB, found %d" % n)
indbox = db.Region(top.begin_shapes_rec(ind)).bbox()
top.shapes(txt).insert(db.Text("inductor2", db.Trans(indbox.center())))
ly.write(path)
print("add_ind_markers: IND pins/texts for LA, LB and TEXT inductor2 added to", path)
