# tank -- LO tank of the DALIR LMV cell (own spiral + MOS varactor + 3-bit switched MIM bank)

Pins (both views, fixed): `.subckt tank LO_P LO_N VTUNE B2 B1 B0 VSS` (`tank_beh` in the behavioural view).
`LO_P/LO_N` differential tank nodes to the LMV cell; `VTUNE` 0..VDD (higher = lower f); `B2..B0` bank code
(logic 0/VDD, 1 = capacitor in = lower f); `VSS` substrate/ground. The LO common mode is free: varactor and
bank are AC coupled, only the spiral's DC path joins `LO_P` and `LO_N`.

## Files
| file | what |
|---|---|
| `tank.spice` | transistor view; includes the three part files below (relative `.include`) |
| `spiral.spice` | **generated** lumped pi model of the drawn spiral (`.subckt spiral LA LB VSS`) |
| `tank_var.spice` | one side of the varactor: cap_cmim coupling, rppd gate bias, PMOS inversion varactor |
| `tank_bit.spice` | one bank bit: cap_cmim - NMOS series switch - cap_cmim, two pull-downs |
| `tank_beh.spice` | behavioural view (L, R, tanh C(VTUNE), tanh-switched bank C), fitted to the tr view |
| `tank_tb_tune.spice` | bench: fmin/fmax/overlap over 8 codes x VTUNE, q_tank; full form adds a transient |
| `spiral_model.tcl` | computes the model from the geometry and the kit stack, writes `spiral.spice` + `spiral_report.md` |
| `spiral_report.md` | **generated** model report: L, R, Q, SRF and the L cross-check |
| `check_geometry.tcl` | holds the drawn GDS (turns, every width and gap, outer size) to the model's parameters |
| `layout/spiral_params.tcl` | the geometry, written once (read by generator, model and tests) |
| `layout/spiral.tcl` | Magic Tcl generator of the spiral (our own geometry, not the kit's inductor PCell) |
| `layout/add_ind_markers.py` | KLayout python: adds IND pin 27/2, IND text 27/25 LA/LB, TEXT 63/0 `inductor2` |
| `layout/make_spiral.tcl` | Magic + markers -> `build/tank/spiral.gds`; `-drc` runs the kit's full KLayout deck |
| `layout/measure_spiral.py` | KLayout python measurement used by `check_geometry.tcl` |
| `layout/lvs_spiral.tcl` | kit KLayout LVS of the spiral against a reference built from the parameters |
| `../../tests/cases/tank_geometry_fault/run.tcl` | planted-fault test of the geometry check |

Commands (from the repository root, `PDK_ROOT` set):
```
tclsh blocks/tank/layout/make_spiral.tcl -drc        # GDS + full DRC (prints DRC_VIOLATIONS n)
tclsh blocks/tank/spiral_model.tcl                   # model + report (after any geometry change)
tclsh blocks/tank/check_geometry.tcl                 # GEOMETRY PASS / FAIL
tclsh blocks/tank/layout/lvs_spiral.tcl              # LVS MATCH / MISMATCH
tclsh tests/cases/tank_geometry_fault/run.tcl        # TEST PASS when every planted change is caught
JOBS=2 make bench BLOCK=tank VIEW=tr CORNERS=signoff && make check BLOCK=tank CORNERS=signoff
```

## Drawn geometry (layout/spiral_params.tcl)
Square symmetric differential spiral on TopMetal2, 3 turns, width 12 um, space 3 um, outer 300 x 300 um
(inner diameter 216 um), ports LA/LB at the bottom on 12 um TopMetal2 leads (12 um long). Crossings: ring i to
i+1 alternately at the top and bottom; a TopMetal2 jog joins left(i) to right(i+1), a TopMetal1 underpass with
a 5x5 TopVia2 array at each end joins right(i) to left(i+1). IND marker 27/0 = coil + 6 um, bottom edge on the
lead ends. Area 312 x 318 um = 0.099 mm^2.

- **DRC**: kit full KLayout deck (`run_drc.py --no_density`), 0 violations ("KLayout DRC Check Passed"),
  on `build/tank/spiral.gds` (also 0 on the earlier 8 um / 250 um draft).
- **LVS**: the kit deck extracts one device `inductor` (LA, LB, substrate) `w=12u s=3u d=216u nr_r=3`; it matches
  the reference `L1 LA LB sub inductor w=12u s=3u d=216u nr_r=3` ("PASS (netlists match)").
- **Geometry check**: drawn turns 3, 12 lines of 12.000 um, 8 gaps of 3.000 um, 300.000 x 300.000 um = model
  (tolerance 0.005 um, the Magic grid). Planted faults (space 3.5, width 11, turns 2, outer 290) are all caught;
  the unchanged drawing passes.

## Spiral model (spiral_report.md, from the kit's `libs.tech/parasitics/itf/sg13g2_typ.itf`)
| | value |
|---|---|
| L (modified Wheeler, Mohan 1999) | 4.716 nH (differential L_eff at 2.44 GHz with the pi C's: 4.84 nH) |
| R DC / R at 2.44 GHz (skin factor 2.0 on TM2, Yue-Wong) | 3.30 / 6.37 ohm (tc1 3.9e-3/K assumed) |
| Cp (underpass overlap) | 9.3 fF |
| Cox per port (TM2 at 11.63 um, series dielectric stack) | 59.5 fF |
| Csub / Rsub per port (assumed 50 ohm cm, 50 um) | 39.5 fF / 1335 ohm |
| **Q at 2.44 GHz (differential, model)** | **10.1** |
| SRF (differential) | 15.9 GHz |
| L cross-check: current sheet / monomial fit | 4.772 / 4.747 nH, spread 1.2 % of the model L |

Assumptions (not in the kit files): substrate 50 ohm cm with a 50 um effective depth; Al TCR 3.9e-3/K. The
model ignores proximity effect and substrate eddy currents; an EM run would likely read Q 10-20 % lower.

## Circuit
- Varactor, per side: cap_cmim 40x40 um (~2.4 pF) from LO to the gate; rppd 0.5x40 um (~20 kohm) holds the gate
  at VSS; PMOS with S = D = n-well = VTUNE, 32 cells w=4u l=0.25u ng=2 `rfmode=1`. C-V at 2.44 GHz (tt):
  231 fF / Q 49 at VTUNE 0, 542 fF / Q 60 at 1.2 V, Q 12 in the transition (0.4 V).
  Why `rfmode=1` and many small cells: the quasi-static PSP (rfmode 0) gives Q > 6000 (no gate/well/channel
  resistance: not believable); the kit's RF description gives Q < 5 for one big w=64u l=0.5u ng=32 device.
- Bank: bit k = 2 x cap_cmim (sides 8 / 11.3 / 16 um) around an NMOS series switch (3 / 6 / 12 cells of
  w=4u l=0.13u ng=2, `rfmode=1`), 1 um pull-downs. Differential LSB ~24 fF nominal.
- Fixed cap_cmim 17.2 x 17.2 um (~0.44 pF) across LO_P/LO_N sets the band centre (for 200 fF LMV load per side).

Q budget at 2.44 GHz, tt, code 3, VTUNE 0.6 V (each part alone, differential parallel R):
spiral 758 ohm (Q 10.1), varactor pair 8.76 kohm (Q 28), bank 11.1 kohm (Q 28), fixed MIM 290 kohm
-> tank Rp ~657 ohm, measured 662 ohm / Q 9.0 on the bench (short form, tt). The spiral sets the tank Q;
the varactor Q dips to ~12 in its C-V transition, which is where the full form's tt point (Q 8.4) sits.

## Bench `tank_tb_tune` (AC: f where Im Y_diff = 0; LMV load 200 fF per side, see below)
Sign-off form, `JOBS=2 make bench BLOCK=tank VIEW=tr CORNERS=signoff MODE=full` (8 codes x 7 VTUNE points,
1 MHz grid, plus a 60 ns transient), then `make check BLOCK=tank VIEW=tr,beh CORNERS=signoff`:
**88 pass, 0 fail** (tr and beh, 11 corners). Transistor view:

| corner | fmin MHz | fmax MHz | overlap_min MHz | q_tank | q_band_min | Rp diff ohm | gm_cc_need mS | f tran / f AC code 3 (MHz) | vpk tran V |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2167.74 | 2742.02 | 78.09 | 8.39 | 8.39 | 617 | 3.24 | 2372.69 / 2372.25 | 0.31 |
| ss_hot | 2093.16 | 2655.54 | 64.66 | 7.18 | 7.18 | 534 | 3.75 | 2306.22 / 2306.42 | 0.18 |
| ff_cold | 2248.95 | 2834.74 | 94.05 | 12.06 | 10.61 | 881 | 2.27 | 2445.56 / 2444.27 | 0.48 |
| ss_cold | 2100.41 | 2665.99 | 68.27 | 11.63 | 11.30 | 851 | 2.35 | 2328.20 / 2315.98 | 0.40 |
| ff_hot | 2243.39 | 2826.02 | 89.89 | 7.63 | 7.21 | 567 | 3.53 | 2440.30 / 2441.26 | 0.25 |
| sf_hot | 2161.62 | 2734.01 | 77.70 | 7.41 | 7.10 | 551 | 3.63 | 2365.72 / 2366.31 | 0.22 |
| sf_cold | 2167.81 | 2743.33 | 81.37 | 11.75 | 10.50 | 866 | 2.31 | 2367.57 / 2365.90 | 0.44 |
| fs_hot | 2166.40 | 2739.13 | 75.15 | 7.10 | 7.10 | 528 | 3.79 | 2376.99 / 2377.20 | 0.22 |
| fs_cold | 2172.87 | 2749.14 | 79.11 | 11.59 | 10.50 | 846 | 2.36 | 2380.33 / 2375.96 | 0.44 |
| tt_hot_lv | 2248.76 | 2830.47 | 87.50 | 7.70 | 7.11 | 571 | 3.50 | 2455.79 / 2456.09 | 0.25 |
| tt_cold_hv | 2095.55 | 2661.70 | 70.40 | 11.83 | 10.57 | 864 | 2.31 | 2298.20 / 2296.08 | 0.41 |

Limits: fmin <= 2400, fmax >= 2483.5, overlap >= 0, q_tank >= 6. Margins: worst fmax 2655 MHz (+172 MHz,
the +10 % MIM corner), worst fmin 2249 MHz (-151 MHz, the -10 % MIM corner), smallest overlap 65 MHz, worst
q_tank 7.10 and worst Q of any in-band point (q_band_min) 7.10 (hot corners: the assumed metal TCR). The MIM
corner moves f by about +-4 %; temperature and MOS corners by < 0.5 %. The short form (3 VTUNE points) gives
the same fmin/fmax/overlap within 1 MHz (the tuning is monotonic); its q_tank is taken at a different point
(e.g. tt 9.03 at 2429 MHz). Per code at tt, VTUNE 1.2 .. 0 V (short form): code 0 2541-2742, 1 2476-2661,
2 2416-2587, 3 2359-2518, 4 2307-2455, 5 2258-2396, 6 2211-2341, 7 2168-2290 MHz: ~60 MHz steps,
130-200 MHz of varactor range per code.
Transient: code 3, VTUNE = VDD/2, bench tanh negative conductance (-2.4 mS diff small-signal), kicked;
frequency over 30 periods after 100. It agrees with the AC point within 0.06 %, except ss_cold (+0.5 %) where
the larger swing drives the varactor over its C-V transition. The amplitude is set by the bench element.

Behavioural view, same command (`VIEW=beh`): all rows pass; tt 2159.9 / 2741.3 / 78.7 / q 8.68 (tr 2167.7 /
2742.0 / 78.1 / 8.39); worst fmax 2624.6 (ss_hot), worst fmin 2272.5 (ff_cold), worst Q 7.21. The beh view
follows the MIM corner (cap_carea) and the metal TCR, not the MOS corners; its MIM-corner swing is about 1 %
larger than tr because its varactor C scales with cap_carea too.

LMV load: `c_lmv` = 200 fF per side in the bench, estimated from `blocks/lmv/lmv.spice` device sizes in ngspice
at 2.44 GHz (tt): Cdd NMOS 50u/0.13 31 fF + Cdd PMOS 60u/0.13 33 fF + Cgg of the opposite NMOS 54 fF and PMOS
66 fF (through the ~1.9 pF coupling caps) + wiring. The fixed MIM (XCfix) is sized for it; 10 fF more per
side lowers the band by ~0.5 % (~12 MHz). Re-centre XCfix if the LMV cell changes.

## Start-up margin for the LMV cell
Tank parallel loss Rp (diff) at the in-band point: 528-571 ohm at the hot corners, 617 ohm tt (full form),
845-881 ohm cold. A cross-coupled pair gives -2/gm across the tank, so start-up needs gm_n + gm_p >= 2/Rp =
**3.8 mS worst (fs_hot), 3.2 mS tt** for a complementary N+P quad (gm_n >= 3.8 mS for an NMOS-only pair); the
bench prints it as `gm_cc_need_ms`. The LMV cell header (blocks/lmv/lmv.spice) states ~3 mS per device, i.e.
gm_n + gm_p ~ 6 mS: margin ~1.6x at the worst corner, ~1.9x at tt (from their stated figure, not simulated here).
Swing: current-limited V = (4/pi) I Rp; with 0.25 mA commutated per tank, Rp 528 ohm gives 0.17 V (0.34 V at
0.5 mA), which is tight against lmv_amp >= 0.4 V. Raising L (Rp = Q w L) is the lever: spec/hand_analysis.md
planned 6.9 nH; the tank brief asked 3-5 nH, so the spiral stays at 4.8 nH until the lead decides.

## Open points
- Only the spiral is laid out (DRC/LVS clean); the varactor cells, bank and fixed MIM are not drawn yet, so
  `make layout/drc/lvs BLOCK=tank` (which wants `layout/tank.tcl` for the whole block) is not served.
- Substrate resistivity and metal TCR are assumptions; no EM cross-check of the spiral is available here.
- Frequency finding is small-signal (plus one transient point); with the real LMV swing (> 0.4 V) the varactor
  is driven over its C-V transition and the average C shifts a few MHz.
