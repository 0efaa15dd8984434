# flow/layout/netlist.tcl -- read a block's transistor-view netlist for the layout flow.
# Used by both tclsh (flow/layout.tcl: LVS netlist, pex wrapper) and Magic (layout generators).
#   nl::read_block <file> <top>  -> dict: pins {..} devs {{name type nodes params} ...}
# Flattens X instances of subcircuits found in the same folder (one subckt per file) with
# "<inst>/" prefixed internal nets, keeps kit devices: sg13_lv_nmos sg13_lv_pmos rppd rsil cap_cmim.
# Parameters are returned in microns (w l) plus ng m; spice suffixes u n p are understood.
namespace eval nl {
    variable kit {sg13_lv_nmos sg13_lv_pmos rppd rsil cap_cmim}
}

# Convert a spice number (2u, 0.13u, 1e-6, 500n) to microns.
proc nl::um {v} {
    set v [string tolower [string trim $v "{} "]]
    if {[regexp {^([-+0-9.e]+)(meg|[munpfk]?)} $v -> n s]} {
        set mult [dict get {"" 1e6 meg 1e12 k 1e9 m 1e3 u 1.0 n 1e-3 p 1e-6 f 1e-9} $s]
        return [expr {$n * $mult}]
    }
    error "nl::um: cannot read number '$v'"
}

# Read all .subckt definitions of a file into a dict name -> {pins lines}
proc nl::read_subckts {file} {
    set fh [open $file]; set txt [read $fh]; close $fh
    # join continuation lines, drop comments
    set lines {}
    foreach ln [split $txt \n] {
        set ln [string trimright $ln]
        if {[regexp {^\s*\*} $ln] || [string trim $ln] eq ""} continue
        regsub {\s\$.*$} $ln "" ln
        regsub {\s;.*$} $ln "" ln
        if {[string index [string trimleft $ln] 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range [string trimleft $ln] 1 end]"
        } else { lappend lines $ln }
    }
    set subs {}; set cur ""
    foreach ln $lines {
        set w [regexp -all -inline {\S+} $ln]
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt"} {
            set cur [lindex $w 1]; set pins {}
            foreach p [lrange $w 2 end] { if {[string first = $p] < 0} { lappend pins $p } }
            dict set subs $cur [list $pins {}]
        } elseif {$k eq ".ends"} { set cur ""
        } elseif {$cur ne "" && [string index $k 0] ne "."} {
            set e [dict get $subs $cur]
            dict set subs $cur [list [lindex $e 0] [concat [lindex $e 1] [list $w]]]
        }
    }
    return $subs
}

# Flatten <top> from the subckts of every *.spice file in the folder of <file>
proc nl::read_block {file top} {
    variable kit
    set subs [read_subckts $file]
    foreach f [glob -nocomplain [file join [file dirname $file] *.spice]] {
        if {[string match *_tb_* $f] || [string match *_beh.spice $f]} continue
        if {[catch {set s2 [read_subckts $f]}]} continue
        dict for {k v} $s2 { if {![dict exists $subs $k]} { dict set subs $k $v } }
    }
    if {![dict exists $subs $top]} { error "no .subckt $top in $file" }
    set devs {}
    nl::_expand $subs $top "" {} devs
    return [dict create pins [lindex [dict get $subs $top] 0] devs $devs]
}

proc nl::_expand {subs cell prefix map devsVar} {
    variable kit
    upvar $devsVar devs
    lassign [dict get $subs $cell] pins body
    foreach w $body {
        set name [lindex $w 0]
        set nodes {}; set params {}; set model ""
        foreach t [lrange $w 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $t -> k v]} { dict set params [string tolower $k] $v
            } else { lappend nodes $t }
        }
        set model [lindex $nodes end]; set nodes [lrange $nodes 0 end-1]
        set gnodes {}
        foreach n $nodes {
            if {[dict exists $map $n]} { lappend gnodes [dict get $map $n]
            } elseif {$prefix eq "" || [regexp {^(0|VDD.*|VSS.*)$} $n]} { lappend gnodes $n
            } else { lappend gnodes "$prefix$n" }
        }
        if {[lsearch -exact $kit $model] >= 0} {
            set p [dict create w 0 l 0 ng 1 m 1]
            foreach k {w l} { if {[dict exists $params $k]} { dict set p $k [nl::um [dict get $params $k]] } }
            foreach k {ng m} { if {[dict exists $params $k]} { dict set p $k [expr {int([string trim [dict get $params $k] "{}"])}] } }
            lappend devs [list "$prefix$name" $model $gnodes $p]
        } elseif {[dict exists $subs $model]} {
            set sp [lindex [dict get $subs $model] 0]
            set m2 {}
            foreach a $sp b $gnodes { dict set m2 $a $b }
            nl::_expand $subs $model "$prefix$name/" $m2 devs
        } else {
            error "netlist: instance $name uses '$model': not a kit device nor a subckt in the block folder"
        }
    }
}

# A MIM cap larger than the kit generator's 30 um limit is drawn as an n x n array of equal units
# (same total area; perimeter grows, ~1 % more C for 42 um split in 2x2). Returns {n wu lu}.
proc nl::cap_units {w l} {
    set n [expr {int(ceil(max($w,$l)/30.0 - 1e-9))}]
    if {$n < 1} { set n 1 }
    return [list [expr {$n*$n}] [expr {round($w/$n*200)/200.0}] [expr {round($l/$n*200)/200.0}]]
}

# Write a CDL-like flat netlist for the kit's KLayout LVS (M/R/C elements, kit model names).
proc nl::write_cdl {blk fname {extra {}}} {
    set fh [open $fname w]
    puts $fh "* generated by flow/layout.tcl from the transistor view, do not edit"
    puts $fh ".subckt [dict get $blk name] [join [dict get $blk pins]]"
    set i 0
    foreach d [dict get $blk devs] {
        lassign $d name model nodes p
        regsub -all {[^A-Za-z0-9_]} $name _ nm
        set w [dict get $p w]; set l [dict get $p l]; set m [dict get $p m]
        switch $model {
            sg13_lv_nmos - sg13_lv_pmos {
                puts $fh "M$nm [join $nodes] $model W=[format %.4g [expr {$w*$m}]]u L=[format %.4g $l]u"
            }
            rppd - rsil {
                puts $fh "R$nm [join $nodes] $model w=[format %.4g $w]u l=[format %.4g $l]u m=$m"
            }
            cap_cmim {
                lassign [nl::cap_units $w $l] nu wu lu
                for {set k 1} {$k <= $nu} {incr k} {
                    set sfx [expr {$nu > 1 ? "_u$k" : ""}]
                    puts $fh "C$nm$sfx [join $nodes] cap_cmim w=[format %.4g $wu]u l=[format %.4g $lu]u m=$m"
                }
            }
        }
    }
    puts $fh ".ends"
    close $fh
}
