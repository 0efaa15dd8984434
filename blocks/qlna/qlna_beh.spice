* qlna_beh.spice -- quadrature LNA, behavioural view (same pins and order as qlna.spice).
* Pins: RFIN OUT_I OUT_Q IREF EN TRIM2 TRIM1 TRIM0 VDD VSS (see qlna.spice).
* Model: the first-order RC quadrature network itself with ideal R and C (R1, C1 low pass -> gate_i; C2, R2 high
*   pass -> gate_q), values of the transistor view's rppd/cap_cmim devices scaled by the corner's sheet
*   resistance and MIM capacitance (rsh_rppd/260, cap_carea/1.5 fF/um^2 -- the parameters the @LIBS@ lines of
*   cornerRES/cornerCAP define, so the model follows the R/C corners) and the rppd TC1 (170 ppm/K);
*   the MOS gate load as a fixed capacitance cg on each gate; the trim as switched C (I side) and switched
*   conductance (Q side) driven by smooth tanh switches of the TRIM pins; each drain as a B-source current
*   idc + gm * vk * tanh(vgs_ac / vk): tanh compression gives IIP3 (A_IIP3 at the gate = 2 vk).
*   Bias: IREF sinks into an ideal resistor rref (0.43 V at 10 uA, like the diode), filtered to vbias_rf by
*   rfilt/cdec as in the transistor view; idc and gm scale with IREF; EN = 0 drops the IREF node, idc and gm.
* Values fitted to the transistor view at tt (README, "behavioural fit"): r1 is the device value; rb0/rb1/rb2
*   are the trim branches incl. switch Ron (~450/225/112 ohm) x 1.1 and ct0/ct1/ct2 the trim caps x 0.92 (the
*   off switches' junction capacitance keeps part of a branch active in the transistor view); r2 = 170 ohm
*   (device 128 ohm), c1 = 0.50 pF, c2 = 0.49 pF (device 0.59 pF), gate loads cgi = 0.172 pF, cgq = 0.14 pF and
*   an effective R2 temperature coefficient tcr2 = 400 ppm/K (device rppd 170 ppm/K; it stands in for the MOS
*   gate-capacitance and contact-resistance drift with temperature) absorb what the ideal network leaves out
*   (decap impedance, switch and gate parasitics, Cgs divider), fitted so that amp_err_db and phase_err_deg
*   agree with the transistor view at tt, ss_hot and ff_cold (gaps in README);
*   gm0 = 5.35 mS and idc0 = 0.269 mA at 10 uA; vk = 0.17 V (tanh; IIP3 ~ +1.6 dBm at -30 dBm vs ~0 dBm tr).
*   No noise (nf_db is measured in the transistor view only).
.subckt qlna_beh RFIN OUT_I OUT_Q IREF EN TRIM2 TRIM1 TRIM0 VDD VSS
.param rsc='rsh_rppd/260.0' csc='cap_carea/1.5e-15'
.param r1=95.3 r2=170 rb0=2170 rb1=1090 rb2=547 c1=0.50p c2=0.49p ct0=55.7f ct1=111f ct2=221f cgi=0.172p cgq=0.14p
.param rbias=10.3k rfilt=20.45k cdec=7.36p rref=43k
.param gm0=5.35m idc0=0.269m vk=0.17 tcr=170e-6 tcr2=4e-4
* ---- quadrature RC network (ideal R/C scaled to the corner)
R1 RFIN gate_i R={r1*rsc} tc1={tcr}
C1 gate_i VSS {c1*csc}
C2 RFIN gate_q {c2*csc}
R2 gate_q vbias_rf R={r2*rsc} tc1={tcr2}
CGI gate_i VSS {cgi}
CGQ gate_q VSS {cgq}
* ---- trim: I side C to VSS switched by TRIM0/TRIM1, Q side conductance switched by the inverted bits
CT0 gate_i VSS C='ct0*csc*0.5*(1+tanh(20*(v(TRIM0,VSS)-0.55)))'
CT1 gate_i VSS C='ct1*csc*0.5*(1+tanh(20*(v(TRIM1,VSS)-0.55)))'
CT2 gate_i VSS C='ct2*csc*0.5*(1+tanh(20*(v(TRIM2,VSS)-0.55)))'
GQT0 gate_q vbias_rf cur='v(gate_q,vbias_rf)/(rb0*rsc)*0.5*(1-tanh(20*(v(TRIM0,VSS)-0.55)))'
GQT1 gate_q vbias_rf cur='v(gate_q,vbias_rf)/(rb1*rsc)*0.5*(1-tanh(20*(v(TRIM1,VSS)-0.55)))'
GQT2 gate_q vbias_rf cur='v(gate_q,vbias_rf)/(rb2*rsc)*0.5*(1-tanh(20*(v(TRIM2,VSS)-0.55)))'
* ---- bias: IREF into rref (EN high) or a low resistance (EN low), filter, DC path to RFIN
GREF IREF VSS cur='v(IREF,VSS)*(0.5*(1+tanh(20*(v(EN,VSS)-0.55)))/rref + 0.5*(1-tanh(20*(v(EN,VSS)-0.55)))/100)'
RF IREF vbias_rf {rfilt}
CD vbias_rf VSS {cdec*csc}
RB RFIN vbias_rf {rbias}
* ---- drain currents: bias current and gm scale with IREF (v(IREF)/rref = IREF when enabled)
BI OUT_I VSS I='0.5*(1+tanh(20*(v(EN,VSS)-0.55))) * (v(IREF,VSS)/rref/10u) * (idc0 + gm0*(1-0.45e-3*(temper-27))*vk*tanh(v(gate_i,vbias_rf)/vk))'
BQ OUT_Q VSS I='0.5*(1+tanh(20*(v(EN,VSS)-0.55))) * (v(IREF,VSS)/rref/10u) * (idc0 + gm0*(1-0.45e-3*(temper-27))*vk*tanh(v(gate_q,vbias_rf)/vk))'
.ends qlna_beh
