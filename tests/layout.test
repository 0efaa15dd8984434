# tests/layout.test -- the layout flow on the laid-out blocks: Magic Tcl layout, kit KLayout DRC (full deck,
# no density/fill on a block) and LVS, Magic RC extraction and the post-layout benches; and the planted layout
# faults, each of which the named check must catch (and the clean layout must pass, so a check that always
# fails is caught too). The tank spiral: drawn geometry held to its model, planted drawing changes caught.

proc layout_cmd {args} {
    set rc [catch {exec tclsh [file join $::ROOT flow layout.tcl] {*}$args 2>@1} out opts]
    set code [expr {$rc ? [lindex [dict get $opts -errorcode] 2] : 0}]
    if {$code eq ""} { set code 1 }
    return [list $code $out]
}

# ---------------------------------------------------------------- cfilt: clean layout passes everything
foreach step {layout drc lvs pex} {
    test layout-cfilt-$step "make $step BLOCK=cfilt succeeds on the clean layout" -body {
        lassign [layout_cmd $step cfilt] code out
        if {$code != 0} { error "$step cfilt failed (exit $code):\n[join [lrange [split $out \n] end-15 end] \n]" }
        set code
    } -result 0
}

test layout-cfilt-pexpins {the extracted netlist has .subckt cfilt_pex with the transistor view's pins in order} -body {
    set tr [dalir::read_file [dalir::path blocks cfilt cfilt.spice]]
    set px [dalir::read_file [dalir::build pex cfilt cfilt_pex.spice]]
    regexp -line {^\.subckt\s+cfilt\s+(.*)$} $tr -> ptr
    regsub -all {\n\+} $px " " px
    regexp -line {^\.subckt\s+cfilt_pex\s+(.*)$} $px -> ppx
    expr {[string trim $ptr] eq [lrange [string trim $ppx] 0 [expr {[llength $ptr]-1}]]}
} -result 1

test bench-cfilt-pex {make bench BLOCK=cfilt VIEW=pex CORNERS=ci: post-layout figures} -body {
    lassign [dalir_cmd bench BLOCK=cfilt VIEW=pex CORNERS=ci] code out
    if {$code != 0} { error "bench cfilt pex failed:\n$out" }
    set code
} -result 0

test check-cfilt-pex {make check BLOCK=cfilt VIEW=pex CORNERS=ci passes the same rows after extraction} -body {
    lassign [dalir_cmd check BLOCK=cfilt VIEW=pex CORNERS=ci] code out
    if {$code != 0} { error "check cfilt pex failed:\n[join [lsearch -all -inline -regexp [split $out \n] {^(FAIL|MISS|ERROR)}] \n]" }
    set code
} -result 0

# ---------------------------------------------------------------- planted layout faults
test fault-layout-spacing {a spacing cut in the cfilt layout is caught by DRC (non-zero, rule named)} -body {
    lassign [layout_cmd drc cfilt --variant tests/cases/layout_fault_spacing] code out
    list $code [regexp -nocase {violation|[1-9][0-9]* *errors?|rule} $out]
} -result {1 1}

test fault-layout-short {a net short in the cfilt layout is caught by LVS} -body {
    lassign [layout_cmd lvs cfilt --variant tests/cases/layout_fault_short] code out
    list $code [regexp {MISMATCH} $out]
} -result {1 1}

test fault-layout-open {an opened I-path net in the cfilt layout is caught by LVS} -body {
    lassign [layout_cmd lvs cfilt --variant tests/cases/layout_fault_open] code out
    list $code [regexp {MISMATCH} $out]
} -result {1 1}

# ---------------------------------------------------------------- tank spiral
test tank-geometry {drawn spiral matches its model; planted drawing changes (spacing, width, turns, size) are caught} -body {
    set rc [catch {exec tclsh [dalir::path tests cases tank_geometry_fault run.tcl] 2>@1} out]
    list $rc [regexp {TEST PASS tank_geometry_fault} $out]
} -result {0 1}
