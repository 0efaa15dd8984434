# flow/corners.tcl -- named PVT corners, corner sets and the Monte Carlo definition, defined once.
#
# A corner = MOS section of cornerMOSlv.lib + resistor section of cornerRES.lib + MIM section of
# cornerCAP.lib + temperature (C) + supply (V).
# Naming: <mos>_<temp>[_<supply>]; "hot" = 85 C, "cold" = -40 C. Slow MOS is paired with the high
# resistor/capacitor corner (res_wcs = high sheet R, cap_wcs = +10 % C: largest RC, slowest) and the
# low supply; fast MOS with res_bcs/cap_bcs and the high supply. These two are the extremes of every
# figure that scales with gm/C or 1/RC (QLNA quadrature frequency, filter centre, LO frequency).
# The skewed MOS corners (sf, fs) matter for the complementary P-N LMV cell (NMOS/PMOS balance).
# Why this signoff list: spec/hand_analysis.md, section "PVT list".

namespace eval corners {
    # name {mos res cap temp vdd}
    variable table {
        tt        {mos_tt res_typ cap_typ  27 1.20}
        ss_hot    {mos_ss res_wcs cap_wcs  85 1.14}
        ff_cold   {mos_ff res_bcs cap_bcs -40 1.26}
        ss_cold   {mos_ss res_wcs cap_wcs -40 1.14}
        ff_hot    {mos_ff res_bcs cap_bcs  85 1.26}
        sf_hot    {mos_sf res_typ cap_typ  85 1.14}
        sf_cold   {mos_sf res_typ cap_typ -40 1.26}
        fs_hot    {mos_fs res_typ cap_typ  85 1.14}
        fs_cold   {mos_fs res_typ cap_typ -40 1.26}
        tt_hot_lv {mos_tt res_wcs cap_bcs  85 1.14}
        tt_cold_hv {mos_tt res_bcs cap_wcs -40 1.26}
    }
    # sets
    variable sets {
        ci      {tt ss_hot ff_cold}
        signoff {tt ss_hot ff_cold ss_cold ff_hot sf_hot sf_cold fs_hot fs_cold tt_hot_lv tt_cold_hv}
        typ     {tt}
    }
    # Monte Carlo: mismatch sections at tt, fixed base seed; sample k uses seed base+k
    variable mc_base_seed 20150213
    variable mc_libs {mos_tt_mismatch res_typ_mismatch cap_typ_mismatch}
    variable mc_temp 27
    variable mc_vdd 1.20
    variable mc_signoff_n 30
    variable mc_ci_n 5
}

# All corner names, in table order
proc corners::names {} {
    variable table
    return [dict keys $table]
}

# Expand "ci", "signoff", "tt,ss_hot", "tt ss_hot" into a list of corner names; error on unknown
proc corners::expand {spec} {
    variable table
    variable sets
    set out {}
    foreach item [split [string map {, " "} $spec] " "] {
        if {$item eq ""} continue
        if {[dict exists $sets $item]} {
            lappend out {*}[dict get $sets $item]
        } elseif {[dict exists $table $item]} {
            lappend out $item
        } else {
            error "unknown corner or corner set '$item' (known corners: [dict keys $table]; sets: [dict keys $sets])"
        }
    }
    if {![llength $out]} { error "empty corner list '$spec'" }
    return [lsort -unique -command corners::order $out]
}

proc corners::order {a b} {
    variable table
    set keys [dict keys $table]
    return [expr {[lsearch $keys $a] - [lsearch $keys $b]}]
}

# Dict of one corner: mos res cap temp vdd libs
proc corners::get {name} {
    variable table
    if {![dict exists $table $name]} {
        error "unknown corner '$name' (known: [dict keys $table])"
    }
    lassign [dict get $table $name] mos res cap temp vdd
    return [dict create name $name mos $mos res $res cap $cap temp $temp vdd $vdd \
                libs [list $mos $res $cap]]
}

# The .lib lines for a list of sections {mos res cap}
proc corners::lib_lines {libs} {
    lassign $libs mos res cap
    return [join [list ".lib cornerMOSlv.lib $mos" ".lib cornerRES.lib $res" ".lib cornerCAP.lib $cap"] "\n"]
}

# Monte Carlo sample k (0-based): corner dict with name mcNNN, mismatch libs and seed
proc corners::mc_sample {k} {
    variable mc_base_seed
    variable mc_libs
    variable mc_temp
    variable mc_vdd
    if {![string is integer -strict $k] || $k < 0} { error "bad Monte Carlo sample index '$k'" }
    return [dict create name [format mc%03d $k] mos [lindex $mc_libs 0] res [lindex $mc_libs 1] \
                cap [lindex $mc_libs 2] temp $mc_temp vdd $mc_vdd libs $mc_libs \
                seed [expr {$mc_base_seed + $k}]]
}

# Parse the MC=n argument: "" or 0 = no MC; "ci" / "signoff" = the set's N; positive integer
proc corners::mc_count {arg} {
    variable mc_ci_n
    variable mc_signoff_n
    switch -- $arg {
        "" - 0 { return 0 }
        ci { return $mc_ci_n }
        signoff { return $mc_signoff_n }
    }
    if {![string is integer -strict $arg] || $arg < 0 || $arg > 1000} {
        error "bad MC count '$arg' (a number 0..1000, or ci / signoff)"
    }
    return $arg
}
