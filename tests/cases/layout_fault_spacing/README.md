# layout_fault_spacing -- planted DRC fault

What: `edit.tcl` (Magic Tcl, run by `flow/layout.tcl` after the block generator, on the flat cell) paints a
0.20 um wide (Metal4 minimum width), 2 um long Metal4 sliver 0.10 um to the right of the `VSS` pin column (found with `findlabel`,
so it follows the layout). Kit rule **M4.b** (Metal4 space >= 0.21 um) is violated; the sliver is floating,
so LVS is not affected.

Run: `tclsh flow/layout.tcl drc cfilt --variant tests/cases/layout_fault_spacing`
Expect: exit status 1, a line `DRC cfilt rule M4.b: 1` and `DRC FAIL cfilt` (measured 2026-12-16: M4.b 1 and
M4.e 1 -- M4.e is the 0.24 um space next to a wide line, as the VSS column is 2 um wide; 85-206 s depending on host load).
Output goes to `build/layout/cfilt__layout_fault_spacing/` (the clean layout is untouched).
