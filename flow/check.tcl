# flow/check.tcl -- hold build/results.csv against the spec table.
# For every spec row in scope (blocks, views) and every corner it must hold at (the row's own corners,
# intersected with the checked corner set; "mc" rows need the Monte Carlo aggregate row), a measurement
# must exist and pass. A missing measurement is a failure, never a skip. Any measured row that a spec row
# covers (e.g. a signoff corner beyond the checked set) must pass too, and any run ERROR in scope fails.
# Returns the number of failures; prints one line per checked item.

namespace eval check {}

# opts: blocks views corners results spec
proc check::run {opts} {
    set srows [spec::load [dict get $opts spec]]
    set res [results::read [dict get $opts results]]
    set blocks [dalir::words [dict get $opts blocks]]
    foreach b $blocks { dalir::check_block $b }
    set views [dalir::words [dict get $opts views]]
    dalir::check_views $views
    set cset [corners::expand [dict get $opts corners]]

    # index results by block|metric|view|corner
    set idx [results::index $res]

    set fails 0
    set passes 0
    set seen [dict create]
    puts [format "%-5s %-16s %-6s %-20s %-4s %-10s %12s %-14s %-18s" status row block metric view corner value limit brief]
    foreach s $srows {
        if {[dict get $s block] ni $blocks} continue
        foreach v [dict get $s views] {
            if {$v ni $views} continue
            set need {}
            set cs [dict get $s corners]
            if {$cs eq "mc"} {
                set need {mc}
            } else {
                foreach c $cset {
                    if {[spec::corner_applies $s $c]} { lappend need $c }
                }
            }
            # measured corners beyond the set are held too
            foreach k [dict keys $idx [join [list [dict get $s block] [dict get $s metric] $v *] |]] {
                set c [lindex [split $k |] end]
                if {$c ni $need && [spec::corner_applies $s $c]} { lappend need $c }
            }
            foreach c $need {
                set key [join [list [dict get $s block] [dict get $s metric] $v $c] |]
                dict set seen $key 1
                set lim "[spec::limit_text [dict get $s limit]] [dict get $s unit]"
                if {![dict exists $idx $key]} {
                    incr fails
                    puts [format "%-5s %-16s %-6s %-20s %-4s %-10s %12s %-14s %-18s" MISS [dict get $s id] \
                              [dict get $s block] [dict get $s metric] $v $c "no row" $lim [dict get $s brief]]
                    continue
                }
                set r [dict get $idx $key]
                set st [spec::eval [dict get $s limit] [dict get $r value]]
                if {$st eq "PASS"} { incr passes } else { incr fails }
                puts [format "%-5s %-16s %-6s %-20s %-4s %-10s %12s %-14s %-18s" $st [dict get $s id] \
                          [dict get $s block] [dict get $s metric] $v $c [dict get $r value] $lim [dict get $s brief]]
                if {$st ne "PASS"} {
                    puts "      log: [dalir::build runs [dict get $r block] [dict get $r bench] $v $c ngspice.log]"
                }
            }
        }
    }
    # run errors in scope
    foreach r $res {
        if {[dict get $r status] eq "ERROR" && [dict get $r block] in $blocks && [dict get $r view] in $views} {
            incr fails
            puts [format "%-5s %-16s %-6s %-20s %-4s %-10s  log: %s" ERROR - [dict get $r block] "run of [dict get $r bench]" \
                      [dict get $r view] [dict get $r corner] [dalir::build runs [dict get $r block] [dict get $r bench] [dict get $r view] [dict get $r corner] ngspice.log]]
        }
    }
    puts "check: $passes pass, $fails fail (blocks: $blocks; views: $views; corners: $cset; file: [dict get $opts results])"
    return $fails
}
