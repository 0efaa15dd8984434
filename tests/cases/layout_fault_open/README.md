# layout_fault_open -- planted LVS fault (opened net)

What: `edit.tcl` (Magic Tcl, applied after the generator) finds the `OUTI_P` pin label (`findlabel`) and erases a
0.3 um tall, 1.5 um wide band of Metal4 across its 1 um pin column, between its top track and the track below.
The devices reached through the top routing channel are cut off from the rest of the net.

Run: `tclsh flow/layout.tcl lvs cfilt --variant tests/cases/layout_fault_open`
Expect: exit status 1, `result: MISMATCH` in `build/layout/cfilt__layout_fault_open/lvs_summary.txt`.
