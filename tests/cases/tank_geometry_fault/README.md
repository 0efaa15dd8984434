# tank_geometry_fault -- planted drawing changes that blocks/tank/check_geometry.tcl must catch

Run: `tclsh tests/cases/tank_geometry_fault/run.tcl` (needs PDK_ROOT, Magic, KLayout python; ~5 s).
The spiral is redrawn by `blocks/tank/layout/spiral.tcl` with one parameter changed through the
`SPIRAL_OVERRIDE` environment variable (space +0.5 um, width -1 um, turns -1, outer size -10 um, Metal1
ground shield left out, shield strip width +0.3 um) into
`build/tank/fault/`, and checked against the unchanged model `blocks/tank/spiral.spice`. Each variant must
FAIL the check; the unchanged drawing must PASS. Prints `TEST PASS tank_geometry_fault`, exit 0, only then.
