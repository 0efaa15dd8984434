# layout_fault_short -- planted LVS fault (net short)

What: `edit.tcl` (Magic Tcl, applied after the generator) puts a via4 on the Metal4 pin columns of `INI_P` and
`INI_N` and joins them with a Metal5 bar (Metal5 is free above the pin columns): the I-channel input pair is
shorted.

Run: `tclsh flow/layout.tcl lvs cfilt --variant tests/cases/layout_fault_short`
Expect: exit status 1, `result: MISMATCH` and `layout shorts (labels on one net): INI_N|INI_P` in
`build/layout/cfilt__layout_fault_short/lvs_summary.txt`.
