#!/usr/bin/env tclsh
# check_geometry.tcl -- hold the drawn spiral (GDS) to the parameters of its lumped model (spiral.spice).
# Usage: tclsh blocks/tank/check_geometry.tcl [<gds>] [<spiral.spice>]
#   defaults: <repo>/build/tank/spiral.gds (built by layout/make_spiral.tcl), blocks/tank/spiral.spice
# The model's parameters are read from the "* geometry:" header line that spiral_model.tcl writes, so a model
# not regenerated after a geometry change fails too. The GDS is measured by layout/measure_spiral.py
# (KLayout python): turns (line count on four probes), every line width, every gap, outer size in x and y.
# Tolerance: one Magic internal grid step, 0.005 um. Prints "GEOMETRY PASS" or "GEOMETRY FAIL <what>" lines;
# exit status 1 on any failure.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
set gds   [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root build tank spiral.gds]}]
set model [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $here spiral.spice]}]
set tol 0.005
set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
if {![file exists $gds]} { puts "GEOMETRY FAIL no GDS $gds (run layout/make_spiral.tcl)"; exit 1 }
set fh [open $model]; set txt [read $fh]; close $fh
if {![regexp {\* geometry: turns=(\S+) width=(\S+) space=(\S+) dout=(\S+)} $txt -> mt mw ms md]} {
    puts "GEOMETRY FAIL no '* geometry:' line in $model"; exit 1
}
set out [exec $py [file join $here layout measure_spiral.py] $gds]
if {![regexp {MEASURED turns (\S+) width (\S+) space (\S+) dout (\S+) (\S+)} $out -> gt gw gs gdx gdy]} {
    puts "GEOMETRY FAIL measurement failed: $out"; exit 1
}
puts "model : turns $mt width $mw space $ms dout $md"
puts "drawn : turns $gt width {$gw} space {$gs} dout $gdx x $gdy"
set fails {}
if {$gt ne $mt} { lappend fails "turns drawn $gt model $mt" }
foreach v [split $gw ,] {
    if {abs($v - $mw) > $tol} { lappend fails "width drawn $v model $mw"; break }
}
foreach v [split $gs ,] {
    if {abs($v - $ms) > $tol} { lappend fails "space drawn $v model $ms"; break }
}
if {[llength [split $gw ,]] != 4*$mt} { lappend fails "line count [llength [split $gw ,]] expected [expr {4*$mt}]" }
# patterned ground shield: the model line carries shield/sh_w/sh_p (older models without it: no shield)
if {![regexp {shield=(\S+) sh_w=(\S+) sh_p=(\S+)} $txt -> msh msw msp]} { set msh 0; set msw -; set msp - }
if {![regexp {SHIELD polys (\S+) width (\S+) pitch (\S+)} $out -> gsn gsw gsp]} {
    lappend fails "shield measurement missing"; set gsn -1; set gsw -; set gsp -
}
puts "model : shield $msh sh_w $msw sh_p $msp"
puts "drawn : shield polygons $gsn widths {$gsw} pitches {$gsp}"
if {$msh} {
    if {$gsn != 1} { lappend fails "shield drawn as $gsn Metal1 polygons, model has one shield net" }
    if {$gsw eq "-" || [llength [split $gsw ,]] < 3} { lappend fails "shield strips not found by the probe" } else {
        foreach v [split $gsw ,] { if {abs($v - $msw) > $tol} { lappend fails "shield strip width drawn $v model $msw"; break } }
        foreach v [split $gsp ,] { if {abs($v - $msp) > $tol} { lappend fails "shield pitch drawn $v model $msp"; break } }
    }
} elseif {$gsn != 0} { lappend fails "Metal1 under the coil ($gsn polygons) but the model has no shield" }
foreach v [list $gdx $gdy] {
    if {abs($v - $md) > $tol} { lappend fails "outer size drawn $v model $md"; break }
}
if {[llength $fails]} {
    foreach f $fails { puts "GEOMETRY FAIL $f" }
    exit 1
}
puts "GEOMETRY PASS (tolerance $tol um)"
