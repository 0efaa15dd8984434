* lfdiff -- layout-flow self-test cell (NOT a DALIR block): nmos differential pair with tail,
* pmos loads and a MIM cap between the outputs. Used to prove make layout/drc/lvs/pex before
* blocks/cfilt/cfilt.spice is frozen.
* Pins: VDD VSS INP INN OUTP OUTN VBN VBP. Sizes: pair 4u/0.5u ng=2, tail 4u/1u ng=2,
* loads 2u/0.5u ng=2, cap 8u x 8u (about 0.1 pF).
.subckt lfdiff VDD VSS INP INN OUTP OUTN VBN VBP
XM1 OUTN INP tail VSS sg13_lv_nmos w=4u l=0.5u ng=2
XM2 OUTP INN tail VSS sg13_lv_nmos w=4u l=0.5u ng=2
XM3 tail VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XM4 OUTN VBP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=2
XM5 OUTP VBP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=2
XC1 OUTP OUTN cap_cmim w=8u l=8u
.ends
