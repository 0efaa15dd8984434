* tia.spice -- common-gate TIA with gate resistor and a differential gm-boost amplifier (ISSCC 2015 13.6,
*   Fig. 13.6.3 CG TIA, plus an auxiliary inverting amplifier on the CG gates), transistor view
* Pins: IN_P IN_N   IF current inputs = CG sources; they sit on top of the LMV PMOS-pair sources and carry
*                   the whole stack current (QLNA -> LMV -> TIA): the TIA shares its bias current with the LNA
*       OUT_P OUT_N differential voltage output (to the complex filter, AC coupled)
*       IREF        reference current in (10 uA nominal, sunk into the mirror diode): CMFB tail 20 uA (1:2),
*                   boost-amplifier tail ~10 uA (1:1)
*       EN          1 = on, 0 = off (CG gates, CMFB and boost tail off)
*       VDD VSS
* Input stage: mcg_p/mcg_n sg13_lv_nmos 36u/0.13u (ng 6). Width: narrower lowers the gate-drain overlap
*   (the CM gate-node capacitance, see README) but raises Vgs; 36u keeps V(IN) = VDD - Vgs(CG) at 0.68 V
*   (tt) / 0.60 V (ss_hot), above the LMV's VDD-0.55 V floor.
*   Each gate has its own DC path, rg_p/rg_n (rppd 0.5x400 um, ~205 kohm) to vg_en (= VDD when EN):
*   gate DC = VDD, no DC current.
* Boost amplifier (differential only at IF): NMOS pair map/man 8u/0.13u (ng 2) with gates on IN_P/IN_N,
*   ~5 uA each, rppd loads 0.5x100 um (~51 kohm, aux_p/aux_n ~0.94 V at tt; the lowest current that
*   keeps the gain A: gm/Id ~25 at 5 uA), outputs AC coupled into the
*   CG gates by cc_p/cc_n (cap_cmim 36x36 um, ~1.9 pF; the coupling lets the gates stay at VDD).
*   IF (2 MHz): gate_p = -A*v(IN_P), A ~ 4, so Zin_diff ~ 2(1+R_L/ro)/(gm(1+A)) ~ 0.48 kohm (was 1.8 kohm).
*   High-pass corner rg*cc ~ 0.4 MHz (below the 1-3 MHz IF band). Tail cap ct (1 pF) grounds the tail at
*   the LO, so at 2.44 GHz the pair also drives the gates against a common-mode input: the gate moves
*   ~90 deg behind and opposite to the source, the inductive (active-inductor) CM input term.
* Load: PMOS current sources mld_p/mld_n (200u/0.5u, ng 12, x12 of the CMFB diode) + a differential rppd
*   load 2 x ~9 kohm (w 1u, l 35u; rd_p, rd_n) whose centre tap ocm is the common-mode sense:
*   zt ~ 11.7 kohm at tt with no DC drop (a resistor load would need I*R >= 10/(gm/I) ~ 0.45 V).
* CMFB: NMOS pair (mc1 gate ocm, mc2 gate vref_cm ~ 0.87*VDD from an rppd divider), tail mct 20 uA from
*   IREF (1:2); mc2 feeds the PMOS diode mcd that the loads mirror: OUT common mode up -> less mc2 current
*   -> less load current. One high-impedance node (OUT); the mirror node is a diode: one dominant pole.
* Outputs: 1 pF cap_cmim to VSS each (LO leakage filter; keeps the CG drains quiet at the LO, which keeps
*   the CG gate-drain capacitance from adding a capacitive CM term).
.subckt tia IN_P IN_N OUT_P OUT_N IREF EN VDD VSS
.param wcg=36u lcg=0.13u ngcg=6 lrg=400u wld=200u lrt=35u lrd=35u
* enable inverter
XMIP en_b EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMIN en_b EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* CG gate bias: vg_en = VDD when EN, VSS when not; one high-value rppd per gate
XMSW vg_en en_b VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2
XMPD vg_en en_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XRGP vg_en gate_p VSS rppd w=0.5u l={lrg}
XRGN vg_en gate_n VSS rppd w=0.5u l={lrg}
* common-gate input pair
XMCGP OUT_P gate_p IN_P VSS sg13_lv_nmos w={wcg} l={lcg} ng={ngcg}
XMCGN OUT_N gate_n IN_N VSS sg13_lv_nmos w={wcg} l={lcg} ng={ngcg}
* boost amplifier: NMOS pair sensing the inputs, rppd loads, AC coupled into the CG gates
XMAP aux_p IN_P aux_tail VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMAN aux_n IN_N aux_tail VSS sg13_lv_nmos w=8u l=0.13u ng=2
XRLP VDD aux_p VSS rppd w=0.5u l=100u
XRLN VDD aux_n VSS rppd w=0.5u l=100u
XCCP aux_p gate_p cap_cmim w=36u l=36u
XCCN aux_n gate_n cap_cmim w=36u l=36u
XCT  aux_tail VSS cap_cmim w=26u l=26u
XMAT  aux_tail_en IREF VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMATS aux_tail EN aux_tail_en VSS sg13_lv_nmos w=4u l=0.13u ng=1
* PMOS loads mirrored from the CMFB diode
XMLDP OUT_P vcm_ctl VDD VDD sg13_lv_pmos w={wld} l=0.5u ng=12
XMLDN OUT_N vcm_ctl VDD VDD sg13_lv_pmos w={wld} l=0.5u ng=12
* differential load / common-mode sense
XRDP OUT_P ocm VSS rppd w=1u l={lrd}
XRDN OUT_N ocm VSS rppd w=1u l={lrd}
* RF ground of the outputs (LO leakage filter, also keeps the CG drains quiet at the LO): 1 pF each
XCOP OUT_P VSS cap_cmim w=26u l=26u
XCON OUT_N VSS cap_cmim w=26u l=26u
* CMFB reference ~0.87*VDD (rppd divider, off when EN = 0)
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
