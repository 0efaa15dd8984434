# measure_spiral.py -- measure the drawn spiral in a GDS (KLayout python), for check_geometry.tcl.
# Usage: $PYTHON_EXE measure_spiral.py <gds>
# Prints one line: "MEASURED turns <n> width <list> space <list> dout <x> <y>" (um), where the lists hold every
# TopMetal2 line width / gap met by four probes (left, right, top, bottom) through the coil at a quarter of its
# size off the axes (away from the crossings and the leads). Only TopMetal2 inside the IND marker counts.
# Second line: "SHIELD polys <n> width <list> pitch <list>" -- the Metal1 (8/0) ground shield inside the IND
# marker: number of merged polygons (1 = one net), and the strip widths / centre pitches met by a horizontal
# probe at y = cy - dout/4 over |x - cx| < dout/8 (bottom triangle, vertical strips only, away from the spines).
# "SHIELD polys 0 width - pitch -" when there is no Metal1 under the coil.
import sys
import klayout.db as db

ly = db.Layout()
ly.read(sys.argv[1])
top = ly.top_cell()
dbu = ly.dbu
tm2 = db.Region(top.begin_shapes_rec(ly.layer(134, 0))).merged()
ind = db.Region(top.begin_shapes_rec(ly.layer(27, 0))).merged()
if ind.is_empty():
    sys.exit("measure_spiral: no IND marker (27/0)")
coil = tm2 & ind
bb = coil.bbox()
dx = bb.width()
cx = (bb.left + bb.right) // 2
# the coil's top edge is its own; the bottom of the bbox includes the leads: coil is square, so dy = dx
# is NOT assumed -- the y size is measured from the left/right vertical sides instead.
cy_guess = bb.top - dx // 2
probes = {}
q = dx // 4
eps = 5  # probe half-thickness in dbu
probes['left'] = (db.Box(bb.left - 10, cy_guess + q - eps, cx, cy_guess + q + eps), 'x')
probes['right'] = (db.Box(cx, cy_guess + q - eps, bb.right + 10, cy_guess + q + eps), 'x')
probes['top'] = (db.Box(cx - q - eps, cy_guess, cx - q + eps, bb.top + 10), 'y')
probes['bottom'] = (db.Box(cx + q - eps, cy_guess - dx // 2 - 10, cx + q + eps, cy_guess), 'y')
turns = set()
widths, spaces = [], []
ysize = None
for name, (box, ax) in probes.items():
    cut = (coil & db.Region(box)).merged()
    segs = sorted([(p.bbox().left, p.bbox().right) if ax == 'x' else (p.bbox().bottom, p.bbox().top)
                   for p in cut.each()])
    turns.add(len(segs))
    widths += [(b - a) * dbu for a, b in segs]
    spaces += [(segs[i + 1][0] - segs[i][1]) * dbu for i in range(len(segs) - 1)]
# y extent: the vertical sides of the outer ring
side = (coil & db.Region(db.Box(bb.left, bb.bottom, bb.left + 10, bb.top))).merged().bbox()
ysize = side.height() * dbu
print("MEASURED turns %s width %s space %s dout %.3f %.3f" % (
    ",".join(str(t) for t in sorted(turns)), ",".join("%.3f" % v for v in widths),
    ",".join("%.3f" % v for v in spaces), dx * dbu, ysize))
m1 = (db.Region(top.begin_shapes_rec(ly.layer(8, 0))) & ind).merged()
if m1.is_empty():
    print("SHIELD polys 0 width - pitch -")
else:
    yprobe = cy_guess - dx // 4
    box = db.Box(cx - dx // 8, yprobe - eps, cx + dx // 8, yprobe + eps)
    cut = (m1 & db.Region(box)).merged()
    segs = sorted([(p.bbox().left, p.bbox().right) for p in cut.each()])
    # drop pieces cut by the probe window ends
    segs = [sg for sg in segs if sg[0] > box.left and sg[1] < box.right]
    ws = ["%.3f" % ((b - a) * dbu) for a, b in segs]
    ps = ["%.3f" % (((segs[i + 1][0] + segs[i + 1][1]) - (segs[i][0] + segs[i][1])) * dbu / 2)
          for i in range(len(segs) - 1)]
    print("SHIELD polys %d width %s pitch %s" % (m1.count(), ",".join(ws) or "-", ",".join(ps) or "-"))
