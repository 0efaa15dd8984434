* tia.spice -- common-gate TIA with series gate resistor Rx (ISSCC 2015 13.6, Fig. 13.6.3), transistor view
* Pins: IN_P IN_N   IF current inputs = CG sources; they sit on top of the LMV PMOS-pair sources and carry
*                   the whole stack current (QLNA -> LMV -> TIA): the TIA shares its bias current with the LNA
*       OUT_P OUT_N differential voltage output (to the complex filter)
*       IREF        reference current in (10 uA nominal, sunk into the mirror diode): CMFB tail 20 uA
*       EN          1 = on, 0 = off (CG gates and CMFB off)
*       VDD VSS
* Input stage: mcg_p/mcg_n sg13_lv_nmos 40u/0.13u (ng 8), gates tied at gate_cg, one Rx (rppd 0.5x4 um,
*   ~2 kohm, plus the ~0.3 kohm enable switch) from gate_cg to vg_en (= VDD when enabled). Differential:
*   gate_cg is a virtual ground, Zin = 2/(gm+sCgs) ideally (measured ~1.8 kohm: the finite ro with the
*   ~9 kohm load adds R_L/(gm*ro), see README). Common mode: the gates see Rx, the Rx-Cgs active inductor.
*   Gate at VDD keeps the LMV IF node as high as the stack allows: V(IN) = VDD - Vgs(CG) ~ 0.68 V at tt.
* Load: PMOS current sources mld_p/mld_n (200u/0.5u, ng 12, x12 of the CMFB diode) + a differential rppd
*   load 2 x ~9 kohm (w 1u, l 35u; rd_p, rd_n) whose centre tap ocm is the common-mode sense:
*   zt ~ 11.7 kohm at tt with no DC drop (a resistor load would need I*R >= 10/(gm/I) ~ 0.45 V).
* CMFB: NMOS pair (mc1 gate ocm, mc2 gate vref_cm ~ 0.87*VDD from an rppd divider), tail mct 20 uA from
*   IREF (1:2); mc2 feeds the PMOS diode mcd that the loads mirror: OUT common mode up -> less mc2 current
*   -> less load current. One high-impedance node (OUT); the mirror node is a diode: one dominant pole.
* Outputs: 1 pF cap_cmim to VSS each (LO leakage filter; keeps the CG drains quiet at the LO).
.subckt tia IN_P IN_N OUT_P OUT_N IREF EN VDD VSS
.param wcg=40u lcg=0.13u ngcg=8 lrx=4u wld=200u lrt=35u lrd=35u
* enable inverter
XMIP en_b EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMIN en_b EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* CG gate drive: vg_en = VDD when EN, VSS when not; Rx in series to the common gate node
XMSW vg_en en_b VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2
XMPD vg_en en_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XRX  vg_en gate_cg VSS rppd w=0.5u l={lrx}
* common-gate input pair
XMCGP OUT_P gate_cg IN_P VSS sg13_lv_nmos w={wcg} l={lcg} ng={ngcg}
XMCGN OUT_N gate_cg IN_N VSS sg13_lv_nmos w={wcg} l={lcg} ng={ngcg}
* PMOS loads mirrored from the CMFB diode
XMLDP OUT_P vcm_ctl VDD VDD sg13_lv_pmos w={wld} l=0.5u ng=12
XMLDN OUT_N vcm_ctl VDD VDD sg13_lv_pmos w={wld} l=0.5u ng=12
* differential load / common-mode sense
XRDP OUT_P ocm VSS rppd w=1u l={lrd}
XRDN OUT_N ocm VSS rppd w=1u l={lrd}
* RF ground of the outputs (LO leakage filter, also keeps the CG drains quiet at the LO): 1 pF each
XCOP OUT_P VSS cap_cmim w=26u l=26u
XCON OUT_N VSS cap_cmim w=26u l=26u
* CMFB reference 0.75*VDD (rppd divider, off when EN = 0)
XRRT VDD vref_cm VSS rppd w=0.5u l={lrt}
XRRB vref_cm vref_bot VSS rppd w=0.5u l=230u
XMRS vref_bot EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* CMFB amplifier
XMREF IREF IREF VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMCT  ctail_en IREF VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
XMCTS ctail EN ctail_en VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMC1  VDD ocm ctail VSS sg13_lv_nmos w=4u l=0.5u ng=1
XMC2  vcm_ctl vref_cm ctail VSS sg13_lv_nmos w=4u l=0.5u ng=1
XMCD  vcm_ctl vcm_ctl VDD VDD sg13_lv_pmos w={wld/12} l=0.5u ng=1
.ends tia
