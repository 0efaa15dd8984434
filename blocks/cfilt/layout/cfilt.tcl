# blocks/cfilt/layout/cfilt.tcl -- placement table of the complex gm-C filter (Magic, via flow/layout.tcl).
# Sizes (w, l, ng) and connectivity are read from blocks/cfilt/cfilt.spice (+ cfilt_pole, cfilt_bias) by
# flow/layout/netlist.tcl; this file only says which device goes where, so a size change needs a re-run only.
# Device names are the flattened instance paths (XP1/XMINIP = XMINIP inside pole 1).
# The bias rows take their device lists from the netlist (lay::devs_matching), so a trim bit added or
# removed needs no edit here.
# Rows, bottom to top (each row has a tap ring; routing channels between rows, see flow/layout/lib.tcl):
#   bias NMOS: mirror + trim segments, reference diode in the middle, switches at the ends
#   bias PMOS: PBIAS diode + EN pull-up
#   per pole (1 then 2): NMOS loads, one row per channel (I row, Q row, same order: MIM MNEG MRE | MRE
#     MNEG MIM, P side mirrored to N side about the row centre), PMOS input pairs around their tail, dummies at
#     both row ends; MIM caps: caps above 30 um as 2x2 units, I and Q units interleaved in one row.
# Pins: Metal4 columns on the right edge (labels = the transistor view's pin names).
set P1 XP1/
set P2 XP2/
lay::begin cfilt_raw
# bias NMOS follows the netlist: trim segments + switches split left/right of the reference diode
set bn [lsearch -all -inline -not -regexp [lay::devs_matching XBIAS/* sg13_lv_nmos] {XMNREF|XMNB|XMEN}]
set half [expr {[llength $bn]/2}]
lay::row nmos [concat DUMMY:XBIAS/XMNREF [lrange $bn 0 $half-1] XBIAS/XMNB XBIAS/XMNREF XBIAS/XMEN \
                    [lrange $bn $half end] DUMMY:XBIAS/XMNREF]
lay::row pmos [lay::devs_matching XBIAS/* sg13_lv_pmos]
foreach P [list $P1 $P2] {
    # NMOS loads: one row per channel, same order for I and Q (identical routing), P and N mirrored
    foreach C {I Q} {
        lay::row nmos [list DUMMY:${P}XMIM${C}P ${P}XMIM${C}P ${P}XMNG${C}P ${P}XMRE${C}P \
                            ${P}XMRE${C}N ${P}XMNG${C}N ${P}XMIM${C}N DUMMY:${P}XMIM${C}N]
    }
    lay::row pmos [list DUMMY:${P}XMINIP ${P}XMINIP ${P}XMTI ${P}XMININ ${P}XMINQP ${P}XMTQ ${P}XMINQN DUMMY:${P}XMINQN]
    lay::row cap  [list ${P}XCI#1 ${P}XCQ#1 ${P}XCI#2 ${P}XCQ#2 ${P}XCI#3 ${P}XCQ#3 ${P}XCI#4 ${P}XCQ#4]
}
lay::finish cfilt_raw cfilt [dict get $::blk pins]
