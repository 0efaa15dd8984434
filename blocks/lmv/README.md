# lmv -- complementary P-N LMV cell (LC VCO + mixer), I and Q

Files
- `lmv.spice` -- transistor view, `.subckt lmv RF_I RF_Q IFI_P IFI_N IFQ_P IFQ_N LOI_P LOI_N EN VTUNE B2 B1 B0 VDD VSS`.
  Instantiates two `tank` subcircuits (block `tank`, blocks/tank/tank.spice, which includes its own part
  files; the bench includes tank.spice). Devices: sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim only.
- `lmv_beh.spice` -- behavioural view `lmv_beh`, same pins (B-sources + two integrators).
- `lmv_tb_osc.spice` -- bench: `fosc_mhz lo_amp_v startup_us conv_gain_db idd_ma` (+ info `if_freq_mhz`).
- `nfval_ideal_mixer.spice` -- hand-run deck that validates the transient-noise NF method (below).

## Topology and why

Per path (I and Q) one tank, one NMOS cross-coupled pair and one PMOS cross-coupled pair:

```
 IFx_P (TIA input)      IFx_N (TIA input)          PMOS sources split: they are the IF outputs
     |                      |
   MP1 ---gate<-C- LOx_N   MP2 ---gate<-C- LOx_P      gates AC coupled (cap_cmim), DC = vbp
     |                      |
   LOx_P ===== tank ===== LOx_N                      blocks/tank (spiral + varactor + bank)
     |                      |
   MN1 ---gate<-C- LOx_N   MN2 ---gate<-C- LOx_P      gates AC coupled, DC = vbn
      \____________________/
               RF_x  (tail = QLNA drain, DC + RF current)
```

Why the IF appears at the PMOS sources: with hard switching, in one LO half period only MN2 and MP1
conduct, the tail current flows MP1 -> LOx_P -> inductor -> LOx_N -> MN2; in the other half MP2/MN1.
So I(MP1) = i_tail * s(t), I(MP2) = i_tail * (1 - s(t)): the PMOS sources carry the commutated tail
current and (I(IFx_P) - I(IFx_N)) at f_RF - f_LO is (2/pi) i_rf. This holds only for **hard switching**:
with a soft LO the PMOS pair is a current source set by its own gate, and the differential IF current
that the NMOS pair produces circulates in the inductor (a short at 2 MHz). The measured conversion
gain follows this (numbers below); the 0.4 V amplitude row
(`lmv_amp`) is the condition for the mixer to work, not a nicety.

**I and Q need two tanks, locked in phase.** With one shared tank and two P-N quads (I tail, Q tail),
in each LO half period both PMOS pairs' "on" devices feed the same tank node, so each carries
(i_I + i_Q)/2: both IF outputs become the sum I+Q and the quadrature that the QLNA made is lost (no image
rejection). Separate tanks keep the IF paths apart. The Q tank is locked to the I tank by a series R-C per
side (rppd ~200 ohm + cap_cmim ~0.5 pF): in phase no current flows in the links; the anti-phase mode is
damped by the R; the C blocks IF cross-talk. Cost: two spirals and two tail currents (each path sustains
its own oscillation with the QLNA current of that path, 0.24 mA).

**Headroom (1.14 V at ss_hot).** The lv devices need Vgs ~0.45-0.5 V at 0.12 mA (measured, W = 40 um:
NMOS 0.449 V tt / 0.468 V ss_hot; PMOS 0.445 / 0.475 V). A DC cross-coupled complementary pair would need
0.35 (QLNA) + 0.5 + 0.5 + TIA > 1.2 V. So both pairs are AC coupled and biased from the tank common mode
`tcm` (two 50 kohm rppd from the tank nodes): PMOS gates at tcm - Vgs(NMOS follower 3u, ~2 uA),
NMOS gates at tcm + Vsg(PMOS follower 3u, ~2 uA) (followers' currents through 80 um rppd). The pair
Vds is then Vgs(pair) - Vgs(follower) and a negative-feedback DC loop holds the tank level. Measured DC
(op, IF pins held at VDD - 0.55 V, 0.24 mA per tail): tt tail 0.42 V / tank 0.53 V / IF 0.65 V
(NMOS Vds 0.11, PMOS Vsd 0.12); ss_hot tail 0.32 / tank 0.41 / IF 0.59 V (0.09 / 0.18). The QLNA keeps
>= 0.32 V at ss_hot. In the stack (TIA on top, tt op): QLNA drain 0.425 V, tank 0.546 V, IF 0.670 V,
TIA out 0.997 V, VDD current 0.637 mA.

**Enable / start-up.** EN low: the PMOS follower current is cut (series PMOS switch), vbn pulled to VSS,
the NMOS follower sink cut: no current. EN high: vbn rises through the follower and the 50 kohm gate
resistors, the pairs turn on; the bench adds a fixed 20 uA, 1 ns differential kick 5 ns after EN so the
start-up time is repeatable (a perfectly symmetric circuit does not start in simulation).

Key sizes: NMOS pair 30u/0.13u (ng 6), PMOS pair 40u/0.13u (ng 8), coupling caps 20x20 um cap_cmim
(~0.6 pF >> Cgg ~0.07 pF so the LO reaches the gates), gate/CM resistors rppd 0.5x96 um (~50 kohm),
followers 3u/0.13u. Chosen by an AC scan of Re Z at the tank (EN on, 0.24 mA per path) at tt and ss_hot
for the largest negative conductance with the mid-code resonance near 2.42 GHz (tt) / 2.40 GHz (ss_hot)
and the QLNA drain >= 0.3 V.

**Tank history.** The first tank model (3.9 nH, ~630 ohm) could not be started at 0.24 mA per path
(Re Z > 0 at ss_hot for every size tried; at tt only 50u/60u pairs barely started: 0.059 V, -34 dB).
The tank designer then moved to 11.7 nH and later 10.4 nH (Q ~10, sized for 200-240 fF of LMV load per
side); the cell was re-sized for it (above). Results below are with the 10.4 nH tank files of 02:39.

## Measured (make bench BLOCK=lmv CORNERS=ci VIEW=tr,beh; ci form, max step 20 ps; tank files of 02:39)

| corner | view | fosc_mhz | lo_amp_v | startup_us | conv_gain_db | idd_ma | iq_lo_phase_deg |
|---|---|---|---|---|---|---|---|
| tt | tr | 2404.9 | 0.293 | 0.201 | -18.21 | 0.498 | -0.01 |
| ss_hot | tr | 2386.3 | 0.280 | 0.235 | -25.99 | 0.493 | +0.12 |
| ff_cold | tr | 2421.5 | 0.286 | 0.161 | -17.68 | 0.504 | -0.06 |
| tt | beh | 2404.9 | 0.293 | 0.203 | -18.22 | (0.48, B-sources) | |
| ss_hot / ff_cold | beh | 2389.6 / 2422.8 | 0.293 | 0.237 / 0.163 | -26.01 / -18.58 | | |

Spec rows: lmv_fosc PASS, lmv_startup PASS (0.16-0.24 us), lmv_current PASS (0.49-0.50 mA),
lmv_amp FAIL (0.28-0.29 V < 0.4 V), lmv_cg FAIL (-17.7 to -26.0 dB < -5 dB). The I and Q tanks lock in
phase (|iq_lo_phase_deg| <= 0.12 deg). `make agree BLOCK=lmv`: startup and fosc gaps <= 1 % at the
three ci corners.
With the intermediate tank (11.7 nH, 02:25) the same cell gave tt 2393.3 MHz / 0.234 V / -19.4 dB.

## Why amplitude and conversion gain fall short

- Amplitude: 0.293 V = (4/pi) * 0.24 mA * R_eff gives R_eff ~960 ohm, against ~1.6-1.8 kohm for the
  tank alone. The pairs work at Vds 0.1-0.2 V (headroom), so the "on" devices are in triode over much of the
  cycle and load the tank; the amplitude is voltage-limited, not current-limited.
- Conversion gain: the IF only reaches the PMOS sources when the pairs switch hard (see above). At
  0.23 V differential (+-0.1 V on each gate after the coupling caps) the switching is soft and most of the
  differential IF current circulates in the inductor. Measured trend: -34 dB at 0.059 V (first tank), -19.4 dB at
  0.234 V, -18.2 dB at 0.293 V; -26 dB at ss_hot (0.28 V, weaker devices).
- What would close it: more Vds for the pairs (the QLNA drain at 0.42 V tt / 0.32 V ss_hot is the only
  slack; each 0.1 V taken from it is 0.05 V more per pair), a larger LMV current (lmv_current allows
  0.6 mA, i.e. 0.3 mA per path; chain budget permitting), or a higher-impedance tank. Not done in the
  time available.

## Behavioural view (lmv_beh)

LO frequency f = f_mid + df_code*(3 - code) - kvt*(VTUNE - 0.6); phase and envelope integrators
(B-source currents into 1 nF, 1e12 ohm to VSS for the DC point, sources gated by u(time) so the operating
point has phase 0 / amplitude 0 -- an ungated phase integrator has no DC solution and sat at 1.4e13 V);
logistic envelope from the EN edge; tails held at v_tail by voltage sources whose current is commutated
into the IF pins with tanh(g*A*sin(th)). Fitted to the tr view at tt, code 011: f_mid 2.4049 GHz,
a0 0.293 V, tau 20 ns (start-up 0.203 vs 0.201 us), k_sw 0.192 (conversion -18.22 vs -18.21 dB),
v_tail 0.42 V, v_lo 0.53 V. df_code (75 MHz/LSB, from the tank's bank LSB of 24 fF diff on ~0.38 pF)
and kvt (50 MHz/V) are NOT fitted to the tr LMV (no code/VTUNE sweep was run). Corner dependence is a fit
to the tr view at tt/ss_hot/ff_cold expressed through `temper` (a behavioural view sees no process
corner, so this is valid on that corner set only): f -0.29 MHz/C, tau +0.30 %/C, conversion -0.134 dB/C
above 27 C and +0.0079 dB/C below. Amplitude is held at 0.293 V (tr: 0.280-0.293). No s_xfer is used.

## NF method validation (transient noise, ideal commutating mixer)

`nfval_ideal_mixer.spice`: 50 ohm source as trnoise (NA = sqrt(4kTR/(2 NT)), NT = 5 ps), ideal +-1
commutator at 2.4 GHz (B-source), exactly 2^19 points at 5 ps, `linearize`, `specwindow=none`,
PSD = mag^2/(2 df), output PSD averaged over 0.2-100 MHz (262 bins), gain from a tone placed exactly on
a bin (f_LO + 5 df = +1.907 MHz). Measured (ngspice 45):

- conversion gain 0.63664 (theory 2/pi = 0.63662)
- source PSD near f_LO / 4kTR = 1.020
- SSB NF = 4.29 dB against the measured source PSD (4.37 dB against 4kTR); with 51 bins (0.5-20 MHz)
  the same method gave 4.68 dB.
- Theory for a +-1 commutator and a white source: the output PSD equals the input PSD (sq^2 = 1), so
  NF_ssb = pi^2/4 = 3.92 dB. The method reads 0.37 dB high, about 1.3 sigma of its own statistical
  spread (output PSD +-6 %, source PSD +-4 % one sigma). Use +-0.5 dB as the method tolerance (the spec's
  rx_nf row states the same).
