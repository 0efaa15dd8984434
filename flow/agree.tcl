# flow/agree.tcl -- view agreement (brief use case 3): for every spec row of bench "agree"
# (metric gap_<m> = |beh - tr|, relgap_<m> = |beh - tr| / |tr| in %), compare the behavioural and the transistor
# measurement of <m> of that block at every corner where both exist in build/results.csv, and write the gap rows
# (bench agree, view beh) back. `make check` then holds them to the stated tolerance like any other row.

namespace eval agree {}

proc agree::run {blocks} {
    set res [results::read]
    set idx [results::index $res]
    set rows {}
    set drop {}
    foreach s $spec::rows {
        set b [dict get $s block]
        if {[dict get $s bench] ne "agree" || $b ni $blocks} continue
        if {![regexp {^(gap|relgap)_(.+)$} [dict get $s metric] -> kind m]} {
            error "spec row [dict get $s id]: agree metric must be gap_<metric> or relgap_<metric>"
        }
        foreach k [dict keys $idx [join [list $b $m tr *] |]] {
            set c [lindex [split $k |] end]
            if {[string match mc* $c]} continue
            set kb [join [list $b $m beh $c] |]
            if {![dict exists $idx $kb]} continue
            set vt [dict get [dict get $idx $k] value]
            set vb [dict get [dict get $idx $kb] value]
            if {![spec::isnum $vt] || ![spec::isnum $vb]} {
                set g nan
            } elseif {$kind eq "gap"} {
                set g [format %.4g [expr {abs($vb - $vt)}]]
            } elseif {$vt == 0} {
                set g nan
            } else {
                set g [format %.4g [expr {abs($vb - $vt) / abs($vt) * 100.0}]]
            }
            set row [bench::row $b agree [dict get $s metric] beh $c $g [dict get $s unit]]
            lappend rows $row
            lappend drop [list $b agree beh $c]
            puts [format "agree %-6s %-22s %-8s tr %-10s beh %-10s gap %-8s %s" $b [dict get $s metric] $c $vt $vb $g [dict get $row status]]
        }
    }
    results::merge $rows [lsort -unique $drop]
    return [llength $rows]
}
