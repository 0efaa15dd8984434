#!/usr/bin/env tclsh
# make_spiral.tcl -- build the spiral GDS and (optionally) run the kit's full KLayout DRC deck on it.
# Usage: tclsh blocks/tank/layout/make_spiral.tcl [-drc] [-out <gds>]
#   1. Magic (kit magicrc) runs layout/spiral.tcl -> build/tank/spiral.gds (SPIRAL_OVERRIDE passes through)
#   2. KLayout python adds the inductor recognition layers (layout/add_ind_markers.py)
#   3. -drc: $PYTHON_EXE run_drc.py --no_density (the coil is a block, not a finished tile), then counts the
#      items of every .lyrdb; prints "DRC_VIOLATIONS <n>" and exits 1 when n > 0.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. .. ..]]
set pdk [file join $::env(PDK_ROOT) ihp-sg13g2]
set out [file join $root build tank spiral.gds]
set drc 0
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -drc { set drc 1 }
        -out { incr i; set out [file normalize [lindex $argv $i]] }
        default { puts stderr "unknown option [lindex $argv $i]"; exit 2 }
    }
}
file mkdir [file dirname $out]
set ::env(SPIRAL_OUT) $out
set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set wd [file join [file dirname $out] magic_run]
file mkdir $wd
cd $wd
set log [exec magic -dnull -noconsole -rcfile [file join $pdk libs.tech magic ihp-sg13g2.magicrc] \
             [file join $here spiral.tcl] 2>@1]
if {![regexp {SPIRAL wrote} $log]} { puts stderr $log; error "magic did not write the spiral" }
puts [lindex [regexp -inline {SPIRAL wrote[^\n]*} $log] 0]
puts [exec $py [file join $here add_ind_markers.py] $out]
if {$drc} {
    set rd [file join [file dirname $out] drc_[file rootname [file tail $out]]]
    file delete -force $rd
    file mkdir $rd
    catch {exec $py [file join $pdk libs.tech klayout tech drc run_drc.py] --path=$out --run_dir=$rd \
               --mp=2 --no_density > [file join $rd run.log] 2>@1} err
    set n 0
    set nfiles 0
    foreach f [glob -nocomplain -directory $rd *.lyrdb] {
        incr nfiles
        set fh [open $f]; set txt [read $fh]; close $fh
        set k [regexp -all {<item>} $txt]
        if {$k} { puts "  [file tail $f]: $k" }
        incr n $k
    }
    if {$nfiles == 0} { puts "DRC_VIOLATIONS unknown (no report; see $rd/run.log)"; exit 1 }
    puts "DRC_VIOLATIONS $n ($nfiles rule tables, report $rd)"
    if {$n > 0} { exit 1 }
}
