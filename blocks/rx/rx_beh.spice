* rx_beh.spice -- DALIR receiver chain, behavioural view: same pins and order as rx.spice (see there).
* The Q lines are crossed (P<->N) into the filter as in rx.spice (I/Q sense, see there).
* Built from qlna_beh, lmv_beh, tia_beh, cfilt_beh. The bias distribution is a B-source copy of the IREF pin
*   current (IREF sinks into 43 kohm, ~0.43 V) into each block's IREF, gated by EN; the TIA->filter AC coupling
*   is the ideal equivalent of rx_ifc (3.8 pF series, 200 kohm to vcm_if = VDD/4.1).
.include ../qlna/qlna_beh.spice
.include ../lmv/lmv_beh.spice
.include ../tia/tia_beh.spice
.include ../cfilt/cfilt_beh.spice
.subckt rx_beh RFIN OUTI_P OUTI_N OUTQ_P OUTQ_N IREF EN VTUNE B2 B1 B0 TRIM2 TRIM1 TRIM0 FT4 FT3 FT2 FT1 FT0
+ LOI_P LOI_N VDD VSS
* ---- bias: one reference, four copies (10 uA each at 10 uA in)
RREF  IREF VSS 43k
Ben   en_n VSS V='0.5*(1+tanh(20*(v(EN,VSS)-0.5*v(VDD,VSS))))'
BIQ   VSS iref_lna  I='v(en_n)*v(IREF,VSS)/43k'
BITI  VSS iref_tiai I='v(en_n)*v(IREF,VSS)/43k'
BITQ  VSS iref_tiaq I='v(en_n)*v(IREF,VSS)/43k'
BIFL  VSS iref_flt  I='v(en_n)*v(IREF,VSS)/43k'
* ---- chain
XLNA  RFIN rf_i rf_q iref_lna EN TRIM2 TRIM1 TRIM0 VDD VSS qlna_beh
XLMV  rf_i rf_q ifi_p ifi_n ifq_p ifq_n LOI_P LOI_N EN VTUNE B2 B1 B0 VDD VSS lmv_beh
XTIAI ifi_p ifi_n tiai_p tiai_n iref_tiai EN VDD VSS tia_beh
XTIAQ ifq_p ifq_n tiaq_p tiaq_n iref_tiaq EN VDD VSS tia_beh
* ---- AC coupling to the filter CM window (ideal equivalent of rx_ifc)
Bvcm  vcm_if VSS V='v(VDD,VSS)/4.1'
CIP tiai_p flti_p 3.8p
CIN tiai_n flti_n 3.8p
CQP tiaq_n fltq_p 3.8p
CQN tiaq_p fltq_n 3.8p
RIP flti_p vcm_if 200k
RIN flti_n vcm_if 200k
RQP fltq_p vcm_if 200k
RQN fltq_n vcm_if 200k
XFLT  flti_p flti_n fltq_p fltq_n OUTI_P OUTI_N OUTQ_P OUTQ_N iref_flt EN FT4 FT3 FT2 FT1 FT0 VDD VSS cfilt_beh
.ends rx_beh
