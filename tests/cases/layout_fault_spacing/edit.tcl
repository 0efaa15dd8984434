# layout_fault_spacing -- planted DRC fault (Magic Tcl, applied by flow/layout.tcl after the generator).
# A 0.20 um wide (minimum width), 2 um long Metal4 sliver 0.10 um beside the VSS pin column (rule M4.b: Metal4 space >= 0.21 um).
# It is floating, so LVS is unaffected; `tclsh flow/layout.tcl drc cfilt --variant tests/cases/layout_fault_spacing`
# must exit 1 and name M4.b.
snap internal
box 0 0 0 0
# box values are reported in microns: convert to internal units (0.005 um)
proc bvi {} { lmap v [box values] {expr {int(round($v*200))}} }
findlabel VSS
lassign [bvi] x1 y1 x2 y2
box [expr {$x2 + 20}]i [expr {$y1 - 400}]i [expr {$x2 + 60}]i [expr {$y1}]i
paint metal4
puts "FAULT spacing: Metal4 sliver at [box values] um beside VSS column"
