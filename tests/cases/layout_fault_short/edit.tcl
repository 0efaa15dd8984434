# layout_fault_short -- planted LVS fault (Magic Tcl, applied by flow/layout.tcl after the generator).
# Shorts input pins INI_P and INI_N: a Metal5 bar joins their Metal4 pin columns through via4
# (Metal5 is free above the pin columns). `tclsh flow/layout.tcl lvs cfilt --variant
# tests/cases/layout_fault_short` must exit 1 (netlists do not match).
snap internal
box 0 0 0 0
# box values are reported in microns: convert to internal units (0.005 um)
proc bvi {} { lmap v [box values] {expr {int(round($v*200))}} }
set pts {}
foreach p {INI_P INI_N} {
    findlabel $p
    lassign [bvi] x1 y1 x2 y2
    set cx [expr {($x1+$x2)/2}]; set cy [expr {($y1+$y2)/2}]
    box [expr {$cx-60}]i [expr {$cy-60}]i [expr {$cx+60}]i [expr {$cy+60}]i
    paint metal4
    box [expr {$cx-50}]i [expr {$cy-50}]i [expr {$cx+50}]i [expr {$cy+50}]i
    paint via4
    lappend pts $cx $cy
}
lassign $pts ax ay bx by
box [expr {min($ax,$bx)-60}]i [expr {$ay-60}]i [expr {max($ax,$bx)+60}]i [expr {$ay+60}]i
paint metal5
box [expr {$bx-60}]i [expr {min($ay,$by)-60}]i [expr {$bx+60}]i [expr {max($ay,$by)+60}]i
paint metal5
puts "FAULT short: INI_P and INI_N joined on Metal5"
