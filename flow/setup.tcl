# flow/setup.tcl -- idempotent set-up of a fresh machine, run by `make` and `make test` first.
# Checks the tools and the kit, writes build/.spiceinit (the kit's, copied at run time, never committed),
# and records tool versions in build/tools.txt. No Debian package is needed today: tcltest ships with
# Tcl 8.6 and the flow uses nothing from tcllib; plots use KLayout/ngspice. Should one be needed, it is
# installed here with apt-get, only when missing.

namespace eval setup {
    variable tools {ngspice tclsh}
    variable layout_tools {magic klayout}
    variable apt_packages {}
}

proc setup::run {} {
    variable tools
    variable layout_tools
    variable apt_packages
    file mkdir [dalir::build]
    set kit [dalir::pdk_dir]
    foreach t $tools {
        if {[auto_execok $t] eq ""} { error "required tool '$t' not found on PATH" }
    }
    foreach p $apt_packages {
        if {[catch {exec dpkg -s $p >/dev/null 2>@1}]} {
            puts "setup: installing Debian package $p"
            exec apt-get install -y -q $p >@ stdout 2>@ stderr
        }
    }
    file copy -force [file join $kit libs.tech ngspice .spiceinit] [dalir::build .spiceinit]
    set v {}
    catch {lappend v "ngspice: [lindex [split [exec ngspice -v 2>@1] \n] 1]"}
    foreach t $layout_tools {
        if {[auto_execok $t] eq ""} { lappend v "$t: not found (layout steps unavailable)" }
    }
    lappend v "tclsh: [info patchlevel]" "kit: $kit"
    dalir::write_file [dalir::build tools.txt] [join $v \n]\n
    puts "setup: ok ([join $v {; }])"
}
