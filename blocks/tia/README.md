# tia -- common-gate TIA with series gate resistor Rx (paper Fig. 13.6.3)

Files
- `tia.spice` -- transistor view, `.subckt tia IN_P IN_N OUT_P OUT_N IREF EN VDD VSS` (sg13_lv_nmos/pmos, rppd, cap_cmim).
- `tia_beh.spice` -- behavioural view `tia_beh`, same pins (B-sources, one R-L branch, caps).
- `tia_tb_z.spice` -- bench: `zin_diff_ohm` (2 MHz), `zcm_phase_deg` (2440 MHz), `zt_kohm` (2 MHz); info:
  `zcm_ohm`, `idd_ma`, `vin_dc_v`, `vout_dc_v`, `onoise_nv`, `inoise_pa` (tr: .noise), full form adds
  `zcm_max_ohm`, `zin_diff_max_ohm` over 1 kHz..10 GHz.

## Circuit

- Input pair mcg_p/mcg_n (sg13_lv_nmos 40u/0.13u, ng 8): sources = IN_P/IN_N, which sit on the LMV PMOS
  sources and carry the whole stack current (QLNA -> LMV -> TIA, 0.12 mA per side): the TIA shares its
  bias current completely with the LNA (paper). Gates tied at `gate_cg`, one Rx (rppd 0.5x4 um, ~2 kohm,
  plus the enable switch) to `vg_en` = VDD when EN. Differential: gate_cg is a virtual ground,
  Zin = 2/(gm+sCgs) in the ideal; common mode: Rx with Cgs makes the active inductor.
- Gate at VDD: the LMV IF node then sits as high as possible, VDD - Vgs(CG) = 0.68 V (tt), 0.61 V (ss_hot),
  0.75 V (ff_cold); every 0.1 V here is 0.1 V more Vds for the LMV pairs.
- Load: PMOS current sources (200u/0.5u, ng 12) mirrored x12 from a CMFB diode, differential rppd load
  2 x ~9 kohm (rppd w 1 um, l 35 um) whose centre tap is the CM sense. A resistor load would need
  I*R >= 10/(gm/I) ~ 0.45 V to give zt/Zin >= 10 and does not fit under 1.14 V with the CG Vds.
- CMFB: NMOS pair (4u/0.5u), tail 20 uA mirrored from IREF (10 uA, 1:2), reference ~0.87*VDD from an rppd
  divider (off when EN = 0). One high-impedance node (OUT); the mirror node is a diode.
- 1 pF cap_cmim from each output to VSS: LO leakage filter; it also keeps the CG drains quiet at the LO
  (the CM input phase improved from -28 deg to -2 deg with it).
- EN = 0: CG gates to VSS, CMFB tail and divider off.

## Measured (make bench BLOCK=tia CORNERS=ci VIEW=tr,beh, ci form)

| corner | view | zin_diff_ohm | zcm_phase_deg | zt_kohm | zcm_ohm | idd_ma | V(IN) / V(OUT) |
|---|---|---|---|---|---|---|---|
| tt | tr | 1794.7 | -1.63 | 11.73 | 666.8 | 0.280 | 0.679 / 1.017 |
| ss_hot | tr | 1908.9 | -2.83 | 12.58 | 694.2 | 0.278 | 0.606 / 0.953 |
| ff_cold | tr | 1541.6 | -0.12 | 10.48 | 646.1 | 0.283 | 0.747 / 1.078 |
| tt / ss_hot / ff_cold | beh | 1794 / 1950 / 1614 | -1.68 | 11.70 / 12.67 / 10.58 | 666.4 | -- | 0.679 / 1.017 |

Output noise (tr, .noise at 2 MHz): 63 nV/rtHz differential, 5.4 pA/rtHz input referred (tt); 69 nV/rtHz,
5.5 pA/rtHz (ss_hot). Full form (ss_hot, by hand): no CM resonance peak (max |Zcm| 703 ohm over 1 kHz-10 GHz),
max |Zin_diff| 1.92 kohm.

Spec rows: tia_gain PASS (zt >= 10 kohm at the three corners); tia_zin FAIL (1.5-1.9 kohm > 1 kohm);
tia_zcm FAIL (-0.1 .. -2.8 deg, capacitive, limit >= 30 deg).

## Why zin and zcm fail (numbers)

- Zin: a CG stage with a load R_L has Zin = (1/gm)(1 + R_L/ro) per side. At 0.12 mA the CG has
  gm = 2.17 mS (gm/Id 18) and gds = 0.22 mS (ro 4.6 kohm at Vds 0.35 V, L = 0.13 um). zt >= 10 kohm needs
  R_L ~5-6 kohm per side, so Zin_diff = 2*(1 + 5.5k/4.6k)/2.17 mS ~ 2 kohm. Zin_diff <= 1 kohm with
  zt >= 10 kohm needs gm*ro >= ~30 at gm >= 3 mS. Tried: L 0.2-1 um, W 20-240 um, a lowered gate bias
  (IREF x R drop) for more Vds: best 1.19 kohm (160u/0.5u, 0.61 V input level, zcm -49 deg). Not met.
- Zcm: per side Y = (gm + sCgs)(1 + sRx Cg)/(1 + sRx(Cgs + Cg)), Cg = gate-node C to ground. The lag
  (inductive part) is at most atan(sqrt(r)) - atan(1/sqrt(r)) with r = (Cgs + Cg)/Cg; on sg13_lv_nmos at
  L = 0.13 um the gate-drain overlap equals the gate-source overlap (17.6 fF vs 18.2 fF at W = 40 um,
  intrinsic Cgs 6.4 fF), so r ~ 2.3 -> at most +23 deg, minus atan(wCgs/gm) ~ 10 deg at 2.44 GHz.
  Longer L raises r but lowers gm/Cgs equally. Sweeps of Rx (0.5-60 um of rppd) never gave a positive
  phase at 2440 MHz; the circuit is inductive between ~10 MHz and ~300 MHz (+48 deg at 100 MHz).
  I believe >= 30 deg at 2440 MHz is not reachable with a CG + Rx at 0.12 mA on this process; the lead
  should revisit the limit (e.g. a resonance/CM-impedance check at the LMV node in the chain instead).

## Behavioural view

Fitted to the tr view at tt: r_d 897 ohm (Zin_diff/2), zt 11.7 kohm, CM branch r_cm 554 ohm + l_cm 16.3 nH
with c_cm 47 fF per pin (reproduces 667 ohm, -1.6 deg at 2440 MHz), output pole r_o 1 kohm / c_o 1.6 pF,
input level 0.679 V at 0.12 mA, output CM 1.017 V. The CM branch is driven by the pins' average and its
current copied into each pin, so the differential impedance is 2*r_d alone. Corner dependence: r_d +0.15 %/C,
zt +0.143 %/C through `temper` (a fit to the tr ci corners; a behavioural view sees no process corner, so
it holds on that corner set only). `make agree BLOCK=tia`: zt gaps <= 1 %. No s_xfer.
