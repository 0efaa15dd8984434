# flow/layout/run_magic.tcl -- Magic-side entry of `tclsh flow/layout.tcl layout <b>` (do not call by hand).
# Environment: DALIR_ROOT repo, DALIR_BLOCK block, DALIR_NETLIST transistor view, DALIR_GEN generator
# script, DALIR_OUT output folder (build/layout/<b>), DALIR_VARIANT optional Magic edit script (fault).
set root $env(DALIR_ROOT)
source $root/flow/layout/netlist.tcl
source $root/flow/layout/lib.tcl
set b $env(DALIR_BLOCK)
set ::blk [nl::read_block $env(DALIR_NETLIST) $b]
dict set ::blk name $b
lay::set_netlist $::blk
cd $env(DALIR_OUT)/mag
if {[catch {source $env(DALIR_GEN)} err]} {
    puts "LAYOUT-ERROR generator: $err\n$::errorInfo"
    quit -noprompt
}
load $b
snap internal
if {[info exists env(DALIR_VARIANT)] && $env(DALIR_VARIANT) ne ""} {
    puts "LAYOUT-INFO applying variant $env(DALIR_VARIANT)"
    source $env(DALIR_VARIANT)
    load $b
}
select top cell
save $b
gds write $env(DALIR_OUT)/$b.gds
puts "LAYOUT-OK $env(DALIR_OUT)/$b.gds"
quit -noprompt
