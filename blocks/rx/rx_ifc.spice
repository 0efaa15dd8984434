* rx_ifc.spice -- TIA -> filter interface: AC coupling of the 4 IF lines to the filter's input CM.
* Pins: IN_IP IN_IN IN_QP IN_QN   TIA outputs (DC ~1.0 V, set by the TIA CMFB at 0.85*VDD)
*       OUT_IP OUT_IN OUT_QP OUT_QN  filter inputs (DC = vcm_if ~0.29 V)
*       EN VDD VSS
* Why: the TIA output CM (1.02 V tt, 0.95 V ss_hot, 1.08 V ff_cold) is far above the filter's PMOS-input CM
*   window 0.15-0.5 V, so the two cannot be DC coupled. Each line: series cap_cmim 50u x 50u (~3.8 pF) and
*   a rppd 0.5u x 380u (~200 kohm) to vcm_if: high-pass corner ~0.2 MHz (well below the 1.5-2.5 MHz channel,
*   equal on I and Q so the quadrature is kept); the filter input is a PMOS gate, so no DC current flows.
*   vcm_if = VDD * 1/4.1 from an rppd divider (~310k + 100k, ~3 uA), switched off by an NMOS when EN is low.
.subckt rx_ifc IN_IP IN_IN IN_QP IN_QN OUT_IP OUT_IN OUT_QP OUT_QN EN VDD VSS
XCIP IN_IP OUT_IP cap_cmim w=50u l=50u
XCIN IN_IN OUT_IN cap_cmim w=50u l=50u
XCQP IN_QP OUT_QP cap_cmim w=50u l=50u
XCQN IN_QN OUT_QN cap_cmim w=50u l=50u
XRIP OUT_IP vcm_if VSS rppd w=0.5u l=380u
XRIN OUT_IN vcm_if VSS rppd w=0.5u l=380u
XRQP OUT_QP vcm_if VSS rppd w=0.5u l=380u
XRQN OUT_QN vcm_if VSS rppd w=0.5u l=380u
XRDT VDD vcm_if VSS rppd w=0.5u l=590u
XRDB vcm_if vcm_sw VSS rppd w=0.5u l=190u
XMDS vcm_sw EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCCM vcm_if VSS cap_cmim w=30u l=30u
.ends rx_ifc
