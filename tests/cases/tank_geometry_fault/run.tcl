#!/usr/bin/env tclsh
# tests/cases/tank_geometry_fault/run.tcl -- planted-fault test of blocks/tank/check_geometry.tcl.
# For each planted drawing change below, the spiral is redrawn by blocks/tank/layout/spiral.tcl with ONE
# parameter changed (SPIRAL_OVERRIDE) into build/tank/fault/, and check_geometry.tcl is run against the
# unchanged model blocks/tank/spiral.spice. The check must FAIL for every variant; the unchanged drawing
# must PASS (so a check that always fails is caught too). Exit 0 only then. Prints "TEST PASS"/"TEST FAIL".
# Plants (relative to layout/spiral_params.tcl, read at run time so the plants follow the design; v2 values
#   in brackets): space +0.5 um (2.5 -> 3.0), width -1 um (12 -> 11), turns -1 (4 -> 3), outer size -10 um
#   (380 -> 370), Metal1 ground shield left out (shield 1 -> 0), shield strip width +0.3 um (1.2 -> 1.5).
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. .. ..]]
set tank [file join $root blocks tank]
source [file join $tank layout spiral_params.tcl]
set fdir [file join $root build tank fault]
file mkdir $fdir
set plants [list \
    nominal {} \
    space   [list space [expr {[dict get $spiral_params space] + 0.5}]] \
    width   [list width [expr {[dict get $spiral_params width] - 1.0}]] \
    turns   [list turns [expr {[dict get $spiral_params turns] - 1}]] \
    dout    [list dout  [expr {[dict get $spiral_params dout] - 10.0}]] \
    shield  [list shield 0] \
    sh_w    [list sh_w  [expr {[dict get $spiral_params sh_w] + 0.3}]] ]
set bad 0
foreach {name ov} $plants {
    set gds [file join $fdir spiral_$name.gds]
    if {$ov eq ""} { catch {unset ::env(SPIRAL_OVERRIDE)} } else { set ::env(SPIRAL_OVERRIDE) $ov }
    if {[catch {exec tclsh [file join $tank layout make_spiral.tcl] -out $gds} msg]} {
        puts "TEST FAIL $name: could not draw the variant: $msg"; incr bad; continue
    }
    set rc [catch {exec tclsh [file join $tank check_geometry.tcl] $gds [file join $tank spiral.spice]} res]
    set why [join [regexp -all -inline {GEOMETRY FAIL[^\n]*} $res] "; "]
    if {$name eq "nominal"} {
        if {$rc} { puts "TEST FAIL nominal drawing rejected: $res"; incr bad } else { puts "ok   nominal drawing passes" }
    } else {
        if {$rc} { puts "ok   planted $name ($ov) caught: $why" } else { puts "TEST FAIL planted $name ($ov) NOT caught"; incr bad }
    }
}
catch {unset ::env(SPIRAL_OVERRIDE)}
if {$bad} { puts "TEST FAIL tank_geometry_fault ($bad)"; exit 1 }
puts "TEST PASS tank_geometry_fault"
