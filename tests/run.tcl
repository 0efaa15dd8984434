#!/usr/bin/env tclsh
# tests/run.tcl -- the CI suite (`make test`). Sources every tests/*.test file in one interpreter with tcltest
# and ends with one plain line "N passed, N failed" (CI reads that line, not tcltest's own summary).
#   tclsh tests/run.tcl [file-pattern]      e.g. tclsh tests/run.tcl flow
# Test files, in order: flow.test (the flow itself, seconds), blocks.test (block benches, short form, minutes),
# layout.test (layout flow and planted layout faults).

package require tcltest 2
namespace import ::tcltest::*
set ::TESTDIR [file dirname [file normalize [info script]]]
set ::ROOT [file dirname $::TESTDIR]
source [file join $::ROOT flow common.tcl]
source [file join $::ROOT flow corners.tcl]
source [file join $::ROOT flow spec.tcl]
source [file join $::ROOT flow results.tcl]

tcltest::configure -verbose {error} -testdir $::TESTDIR

# Run the flow's command line as CI would; returns {exit-code output}
proc dalir_cmd {args} {
    set env_extra {}
    if {[lindex $args 0] eq "-env"} {
        set env_extra [lindex $args 1]
        set args [lrange $args 2 end]
    }
    set cmd [list env {*}$env_extra tclsh [file join $::ROOT flow dalir.tcl] {*}$args]
    set rc [catch {exec {*}$cmd 2>@1} out opts]
    if {$rc} {
        set code [lindex [dict get $opts -errorcode] 2]
        if {$code eq ""} { set code 1 }
    } else {
        set code 0
    }
    regsub {\nchild process exited abnormally$} $out {} out
    return [list $code $out]
}

set ::only [lindex $argv 0]
set ::KNOWN {}
set t0 [clock seconds]
set order {flow.test blocks.test layout.test}
set files [lmap n $order {file join $::TESTDIR $n}]
foreach f [glob -directory $::TESTDIR *.test] { if {$f ni $files} { lappend files $f } }
foreach f $files {
    if {$::only ne "" && ![string match *$::only* [file tail $f]]} continue
    puts "== [file tail $f]"
    flush stdout
    source $f
}
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
puts "tests took [expr {[clock seconds] - $t0}] s; skipped $skipped"
foreach k $::KNOWN { puts "known failing (skipped unless DALIR_STRICT=1): $k" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
