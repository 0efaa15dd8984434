* PLANTED FAULT (tests/cases/cfilt_no_mneg): the four MNEG devices (XMNGIP/XMNGIN/XMNGQP/XMNGQN) are removed;
* everything else is the block's cfilt_pole.spice. Expected: the common-mode MIM loop latches (g_RE < g_IM).
* cfilt_pole -- one complex one-pole section of the DALIR complex gm-C filter (transistor view).
* Pins: INI_P INI_N INQ_P INQ_N  I/Q differential inputs (input CM 0.15..0.5 V, PMOS pair)
*       OUTI_P OUTI_N OUTQ_P OUTQ_N  I/Q differential outputs (CM ~ one NMOS Vgs, ~0.22 V at tt)
*       PBIAS  PMOS mirror gate from cfilt_bias (unit 1u/4u = 1 uA at trim 1.0)
*       VDD VSS
* Pole:  C dI/dt = -g_net I - g_IM Q + g_IN vI ;  C dQ/dt = -g_net Q + g_IM I + g_IN vQ
*        -> pole at -g_net/C + j g_IM/C : passes POSITIVE frequency (I = cos, Q = sin, Q lags I by 90 deg).
*        fc = g_IM/(2 pi C_eq), per-pole -3 dB BW = 2 g_net/(2 pi C_eq), C_eq = 2*C_diff + node parasitics.
* Current recycling: each channel's tail current (14 uA, PMOS 14u/4u = 14 units of 1u/4u; long L for I/Q current matching) goes through the input pair into
* the two output nodes (7 uA each) and leaves through the NMOS group of that node, which makes g_RE, g_NEG and
* g_IM out of the same current. All NMOS gates of a node sit at the same output CM, so the gm ratios are the width
* ratios (same L = 6 um, weak/moderate inversion):
*   MRE  diode-connected (gate = own node)          W 24 um    -> g_RE   (diff and CM)
*   MNEG cross-coupled (gate = the opposite node)   W 14 um    -> -g_NEG diff, +g_NEG CM (the paper's MNEG)
*   MIM  I/Q coupling (gate = other channel's node) W 30 um    -> g_IM (pseudo-differential: CM gain too)
*   g_net = g_RE - g_NEG = 0.33 g_IM (+ output conductances) -> fc/BW_pole ~ 1.5; CM conductance
*   g_RE + g_NEG = 1.27 g_IM > g_IM, so the CM loop MIM(I->Q)/MIM(Q->I) (both sink: same sign, positive
*   feedback) has loop gain (g_IM/g_cm)^2 = 0.62 < 1.  Without MNEG g_RE = 0.8 g_IM < g_IM: the CM loop latches.
*   Matching: an I/Q mismatch of g_IM or of the tail current is multiplied by the pole Q (g_IM/g_net ~ 3) in the
*   image leakage, so L = 6 um NMOS (18x the area of a 1 um design, lower gm/I) and 1u/4u PMOS tail units
*   (strong inversion) were needed for the Monte Carlo image rejection (cfilt_irr_mc).
* Input: PMOS differential pair 32u/1u (ng 16) per side with its tail: g_IN ~ 1.9 g_IM (PMOS deeper in weak
*   inversion), gain per pole at fc = g_IN/g_net (~15 dB).  The pair's tail rejects input CM.
* C_diff: cap_cmim 33u x 33u (1.63 pF; the NMOS gate capacitance adds about as much) between the P and N outputs of each channel.
.subckt cfilt_pole INI_P INI_N INQ_P INQ_N OUTI_P OUTI_N OUTQ_P OUTQ_N PBIAS VDD VSS
* ---- I channel ----
XMTI   tail_i PBIAS VDD VDD sg13_lv_pmos w=14u l=4u ng=14
XMINIP OUTI_N INI_P tail_i VDD sg13_lv_pmos w=32u l=1u ng=16
XMININ OUTI_P INI_N tail_i VDD sg13_lv_pmos w=32u l=1u ng=16
XMREIP OUTI_P OUTI_P VSS VSS sg13_lv_nmos w=24u l=6u ng=8
XMREIN OUTI_N OUTI_N VSS VSS sg13_lv_nmos w=24u l=6u ng=8
XMIMIP OUTI_P OUTQ_P VSS VSS sg13_lv_nmos w=30u l=6u ng=10
XMIMIN OUTI_N OUTQ_N VSS VSS sg13_lv_nmos w=30u l=6u ng=10
XCI    OUTI_P OUTI_N cap_cmim w=33u l=33u
* ---- Q channel ----
XMTQ   tail_q PBIAS VDD VDD sg13_lv_pmos w=14u l=4u ng=14
XMINQP OUTQ_N INQ_P tail_q VDD sg13_lv_pmos w=32u l=1u ng=16
XMINQN OUTQ_P INQ_N tail_q VDD sg13_lv_pmos w=32u l=1u ng=16
XMREQP OUTQ_P OUTQ_P VSS VSS sg13_lv_nmos w=24u l=6u ng=8
XMREQN OUTQ_N OUTQ_N VSS VSS sg13_lv_nmos w=24u l=6u ng=8
XMIMQP OUTQ_P OUTI_N VSS VSS sg13_lv_nmos w=30u l=6u ng=10
XMIMQN OUTQ_N OUTI_P VSS VSS sg13_lv_nmos w=30u l=6u ng=10
XCQ    OUTQ_P OUTQ_N cap_cmim w=33u l=33u
.ends cfilt_pole
