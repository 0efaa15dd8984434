* tia_beh.spice -- common-gate TIA with Rx, behavioural view (same pins as tia.spice)
* Pins: IN_P IN_N OUT_P OUT_N IREF EN VDD VSS (see tia.spice)
* Model (B-sources, one R-L-C branch per side; values fitted to the tr view at tt, see README.md):
*   differential input: i_d = (v(IN_P)-v(IN_N))/(2*r_d) flows into IN_P and out of IN_N  -> Zin_diff = 2*r_d
*   common mode: each pin sees r_cm + s*l_cm (one branch on the pins' average, its current copied to each pin) (the Rx active inductor) in parallel with c_cm (CG source
*     capacitance), returned to a DC level v_cm0 + i_dc*r_cm so the pins sit at v_in0 at the nominal 0.12 mA;
*   output: OUT_P/OUT_N = v_ocm +- zt*i_d/2 through r_o with c_o (output pole, like the tr view's 1 pF).
*   The tr view (CG + 10 uA boost amplifier) is capacitive at 2440 MHz (zcm 569 ohm, -8.0 deg at tt); the fit
*   (r_cm 478 ohm, l_cm 14 nH, c_cm 66.9 fF) reproduces it. r_d = 222 ohm: Zin_diff 445 ohm at 2 MHz.
*   EN low: no input conduction, outputs at v_ocm. IREF: 50 kohm to VSS (the mirror diode's ~0.5 V).
*   Corner dependence (fit to the tr view at tt / ss_hot / ff_cold, through temper because a behavioural
*   view sees no process corner; valid on that corner set only): r_d +0.16 %/C, zt +0.143 %/C.
*   No feedback loop through s_xfer (none used).
.subckt tia_beh IN_P IN_N OUT_P OUT_N IREF EN VDD VSS
.param tc_rd=0.0016 tc_zt=0.00143 r_d=222 zt=11.7k r_cm=478 l_cm=14.0n c_cm=66.9f v_in0=0.679 i_dc=0.12m v_ocm=1.017 r_o=1k c_o=1.6p
Rref  IREF VSS 50k
* EN as 0/1
Ben   en_n VSS V='0.5*(1+tanh(20*(v(EN,VSS)-0.5*v(VDD,VSS))))'
* differential path (current between the pins)
Bdif  IN_P IN_N I='v(en_n)*(v(IN_P)-v(IN_N))/(2*r_d*(1+tc_rd*(temper-27)))'
* common-mode branch: one r_cm + l_cm driven by the pins' average; its current is copied into each pin
*   (so the differential impedance is 2*r_d alone), c_cm at each pin
Bavg  cm_avg VSS V='0.5*(v(IN_P)+v(IN_N))'
Bcm0  cm_dc VSS V='v_in0 + i_dc*r_cm'
Rcm   cm_avg cm_m {r_cm}
Lcm   cm_m cm_l {l_cm}
Vcms  cm_l cm_dc 0
Bcmp  IN_P VSS I='v(en_n)*i(Vcms)'
Bcmn  IN_N VSS I='v(en_n)*i(Vcms)'
Ccmp  IN_P VSS {c_cm}
Ccmn  IN_N VSS {c_cm}
* transimpedance: i_d into IN_P gives OUT_P up
Bop   op_s VSS V='v_ocm + 0.5*zt*(1+tc_zt*(temper-27))*v(en_n)*(v(IN_P)-v(IN_N))/(2*r_d*(1+tc_rd*(temper-27)))'
Bon   on_s VSS V='v_ocm - 0.5*zt*(1+tc_zt*(temper-27))*v(en_n)*(v(IN_P)-v(IN_N))/(2*r_d*(1+tc_rd*(temper-27)))'
Rop   op_s OUT_P {r_o}
Ron   on_s OUT_N {r_o}
Cop   OUT_P VSS {c_o}
Con   OUT_N VSS {c_o}
.ends tia_beh
