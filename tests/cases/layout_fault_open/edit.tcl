# layout_fault_open -- planted LVS fault (Magic Tcl, applied by flow/layout.tcl after the generator).
# Opens output pin net OUTI_P: a 0.3 um gap is cut across its Metal4 pin column (1.5 um wide cut, column 1 um) between its
# top track and the track below,
# so the stubs of the top channel are separated from the rest of the net (pole-2 NMOS loads).
# `tclsh flow/layout.tcl lvs cfilt --variant tests/cases/layout_fault_open` must exit 1.
snap internal
box 0 0 0 0
# box values are reported in microns: convert to internal units (0.005 um)
proc bvi {} { lmap v [box values] {expr {int(round($v*200))}} }
findlabel OUTI_P
lassign [bvi] x1 y1 x2 y2
set cx [expr {($x1+$x2)/2}]; set cy [expr {($y1+$y2)/2}]
box [expr {$cx-150}]i [expr {$cy-170}]i [expr {$cx+150}]i [expr {$cy-110}]i
erase metal4
puts "FAULT open: Metal4 cut in the OUTI_P column at [box values] um"
