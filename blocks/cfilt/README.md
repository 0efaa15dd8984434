# cfilt -- current-recycling 2nd-order complex gm-C filter with the MNEG pair

FROZEN 2026-12-16 01:59 UTC (final: see "Change log" for the two re-freezes, both demanded by cfilt_irr_mc and the fc view-agreement row)

Paper Fig. 13.6.4 (ISSCC 2015 13.6, derived from Lin et al., ISSCC 2013): complex poles made of gm cells that
reuse one bias current, MIM/MRE devices, and the cross-coupled MNEG pair that damps the common-mode loop and adds
a differential negative resistance in parallel with the diode-connected MRE. Centre +2 MHz, bandwidth 1 MHz,
2nd order (two cascaded identical complex one-pole sections), I/Q differential in and out.

## Files
| file | what |
|------|------|
| `cfilt.spice` | transistor view `.subckt cfilt` (includes the two files below): bias + 2 x cfilt_pole |
| `cfilt_pole.spice` | one complex one-pole section (18 MOS + 2 cap_cmim) |
| `cfilt_bias.spice` | IREF mirror, EN, 5-bit current trim, PMOS bias line PBIAS |
| `cfilt_beh.spice` | behavioural view `.subckt cfilt_beh` (B-source node equations, same pins) |
| `cfilt_tb_ac.spice` | trim search, fc, BW, gain, IRR, +-3/+-6 MHz rejection, current, noise (MC: yes) |
| `cfilt_tb_cmkick.spice` | common-mode kick, cm_decay |
| `cfilt_tb_iip3.spice` | in-band two-tone IIP3 (info) |
| `layout/` | owned by the layout designer (generated from these netlists) |
| `../../tests/cases/cfilt_no_mneg/` | planted fault: MNEG removed (replacement cfilt_pole.spice + README) |

## Pins (stable)
`.subckt cfilt INI_P INI_N INQ_P INQ_N OUTI_P OUTI_N OUTQ_P OUTQ_N IREF EN FT4 FT3 FT2 FT1 FT0 VDD VSS`
- INI_*, INQ_*: inputs, PMOS differential pairs with tail: input CM 0.15..0.5 V (benches use 0.30 V). A tail
  rejects input CM, so the driver's CM (TIA) only needs to be in that window.
- OUTI_*, OUTQ_*: outputs, CM one NMOS Vgs (0.24 V at tt), about 30 dB differential gain at fc.
- IREF: 10 uA INTO the pin (bench: ideal source from a separate node; not counted in idd_ma).
- EN: high = on (series NMOS in the IREF path + PMOS pull-up of PBIAS when low: zero current off).
- FT4..FT0: 5-bit trim, code 0..31 (FT4 = MSB), filter current = IREF*(14+code)/32 scaled; the ac bench finds
  the code per corner. Positive frequency = Q lagging I by 90 deg (I = cos, Q = sin).

## Topology and why
Section (cfilt_pole), per channel (I shown; Q is the mirror image):
- PMOS tail XMTI (14 units of 1u/4u = 14 uA at trim 1.0) -> PMOS pair XMINIP/XMININ (32u/1u, ng 16) -> output
  nodes (7 uA each) -> NMOS group of the node -> VSS. The same current makes g_IN, g_RE, g_NEG and g_IM
  (current recycling, no separate bias for each gm).
- NMOS group at each output node, all L = 6 um, all gates at the output CM, so gm ratios = width ratios:
  MRE diode (24u, ng 8) = g_RE; MNEG cross-coupled (14u, ng 5) = -g_NEG differential / +g_NEG common mode;
  MIM (30u, ng 10) gate from the other channel = g_IM. Couplings: outi_p sinks g_IM*v(outq_p), outq_p sinks
  g_IM*v(outi_n) (and the mirror), i.e. dI/dt = -g I - k Q, dQ/dt = -g Q + k I: pole at -g/C + j k/C.
- cap_cmim 33u x 33u (1.63 pF) between P and N of each channel; NMOS gate capacitance adds about as much.

gm/C math (operating point at tt, trim code 12, second section, measured with `op`):
g_IM = 65.7 uS, g_RE = 52.5 uS, g_NEG = 30.2 uS, sum of gds at a node 4.5 uS, g_IN = 138 uS, 3.15 uA in MIM.
- fc = g_IM / (2 pi C_eq) = 2 MHz  ->  C_eq ~ 5.2 pF (2 x 1.63 pF MIM + gate/drain capacitance).
- per-pole BW = 2 g_net / (2 pi C_eq), g_net = g_RE - g_NEG + gds = 26.9 uS = 0.41 g_IM; two identical poles
  give BW = 0.644 x per-pole BW (measured 0.92 MHz).
- gain per pole at fc = g_IN / g_net ~ 5 (14 dB); measured 30.5 dB for the two sections.
- Image rejection of the ideal filter: per pole |g_net + j 2 g_IM| / g_net -> about 15 dB, 30 dB for two.
- Common mode: MIM couples I -> Q and Q -> I with the SAME sign for CM (both sink), so the CM eigenvalues are
  -(g_CM -+ g_IM)/C_cm: it latches if g_IM > g_CM. With MNEG g_CM = g_RE + g_NEG + gds = 87 uS = 1.33 g_IM
  (damped, loop gain 0.57); without MNEG g_CM = g_RE + gds ~ 0.85 g_IM at the same bias: latch. This is the paper's point: the
  centre (g_IM) can exceed the damping (g_net) only because MNEG separates the CM and differential conductances.
- Weak inversion: gm = I/(n U_T) -> fc tracks I/(T C). Over the signoff corners the current needed for 2 MHz
  spans 2.9:1 (ss_hot code 30 .. ff_cold code 1), hence the 5-bit trim of the whole filter current (all gms scale
  together, so BW/fc and gain stay put). LSB = IREF/32 -> fc set within +-3.5 % (measured within 1.2 %).
- Matching: an I/Q mismatch of g_IM or of the tail current is multiplied by the pole Q (g_IM/g_net ~ 2.4) in the
  image leakage; L = 6 um NMOS and 1u/4u PMOS tail units were needed for the MC image rejection.

Bias (cfilt_bias): IREF -> XMEN (EN switch) -> NMOS diode XMNREF (32 units of 2u/2u); XMNB 14 units always on,
XMNT0..4 = 1/2/4/8/16 units switched by FT0..FT4 through 0.13 um NMOS switches, all into the PMOS diode XMPD
(10 units of 1u/4u) whose gate PBIAS feeds every tail. XMOFF pulls PBIAS to VDD when EN is low.

Current: 4 channels x 14 uA + 10 uA reference branch = 66 uA at trim 1.0 (measured 0.043..0.099 mA over the
signoff corners with the trim code found per corner; IREF not included).

## Measured (transistor view; make bench ..., 2026-12-16)
Signoff corners, ci form (ac bench; tt/ss_hot/ff_cold rows from the full form, which agree to < 0.01 MHz / 0.1 dB):

| corner | trim | fc MHz | bw MHz | gain dB | irr dB | rej3 dB | rej6 dB | idd mA | in-noise nV/rtHz | cm_decay | iip3 dBV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt         | 12 | 1.991 | 0.920 | 30.50 | 30.07 | 25.17 | 36.88 | 0.0671 | 16.0 | 4.5e-08 | -45.6 |
| ss_hot     | 30 | 2.010 | 0.939 | 30.99 | 29.89 | 24.85 | 36.56 | 0.0994 | 16.5 | 1.6e-07 | -43.2 |
| ff_cold    |  1 | 1.977 | 0.899 | 30.28 | 30.33 | 25.51 | 37.25 | 0.0431 | 14.8 | 1.6e-08 | -48.8 |
| ss_cold    |  9 | 2.005 | 0.925 | 30.11 | 30.09 | 25.09 | 36.81 | 0.0532 | 14.0 | 1.8e-07 | -47.8 |
| ff_hot     | 15 | 2.008 | 0.950 | 30.76 | 29.69 | 24.63 | 36.33 | 0.0820 | 17.3 | 1.8e-07 | -43.5 |
| sf_hot     | 22 | 1.995 | 0.932 | 31.11 | 29.87 | 24.93 | 36.65 | 0.0893 | 16.9 | 3.3e-08 | -43.5 |
| sf_cold    |  4 | 2.003 | 0.922 | 30.13 | 30.13 | 25.12 | 36.84 | 0.0484 | 14.3 | 5.5e-08 | -48.0 |
| fs_hot     | 22 | 1.986 | 0.927 | 30.87 | 29.89 | 25.04 | 36.75 | 0.0886 | 17.1 | 6.1e-08 | -43.4 |
| fs_cold    |  4 | 2.004 | 0.914 | 30.19 | 30.29 | 25.27 | 37.00 | 0.0484 | 14.3 | 9.0e-08 | -48.2 |
| tt_hot_lv  | 18 | 1.985 | 0.922 | 31.11 | 29.96 | 25.09 | 36.81 | 0.0801 | 17.5 | 2.8e-07 | -43.8 |
| tt_cold_hv |  6 | 2.011 | 0.923 | 30.00 | 30.18 | 25.11 | 36.83 | 0.0535 | 13.9 | 1.4e-07 | -47.7 |

Limits: fc 1.8..2.2, bw 0.8..1.3, irr >= 25, gain >= 22, rej3 >= 15, rej6 >= 25, idd <= 0.2, cm_decay <= 0.1:
all pass at all 11 corners. Output noise density at fc 440..630 nV/rtHz (input-referred 14..17.5 nV/rtHz, complex
drive). IIP3 (in-band, tones 1.9/2.1 MHz, 0.5 mV per tone; full form also 1 mV: same within 0.2 dB, 3:1 slope).

Monte Carlo (mismatch, tt, 30 fixed seeds, `make bench BLOCK=cfilt MC=30`): irr_db min 27.47 / mean 31.02 /
max 37.93 / std 2.46 dB (cfilt_irr_mc >= 25: PASS); fc 1.978..2.023 MHz (std 0.013); bw 0.910..0.943; gain
30.30..30.64 dB; trim code 12..13; idd 0.066..0.069 mA. The ci set (5 samples, seeds 0..4): irr min 27.47 dB (sample 0).

Behavioural view (ci corners; it has no corner dependence): fc 2.000, bw 0.922, gain 30.5, irr 30.11,
rej3 25.1, rej6 36.8 dB, in-noise 16.0 nV/rtHz at 27 C, iip3 -45.6 dBV, cm_decay 3e-16. `make agree`: fc gaps
0.46/0.48/1.14 %, bw gaps 0.24/1.78/2.64 %, irr gaps 0.05/0.22/0.22 dB (tt/ss_hot/ff_cold); all 33 signoff gap rows
pass. `make check BLOCK=cfilt VIEW=tr,beh CORNERS=signoff`: 199 pass, 0 fail.

## Behavioural view
Node equations of the transistor view: each output node has a B-source current with g_RE (own node), g_NEG (opposite
node), g_IM (other channel) and g_IN (differential input, with a cubic term for IIP3), C_diff between P/N and a
small C to VSS; two sections. So the differential response and the common-mode MIM loop are both modelled and
transient works (s_xfer inside a feedback loop fails in transient -- shared notes -- so none is used). Parameters
(.param): fc_mhz, bw_mhz, gain_db, in_noise_nv, idd_ma, cm_ratio, vcm_out, iip3_dbv, chosen from the trimmed
transistor view (fc = trim target 2.000, bw = middle of the corner spread, others at tt). FT4..FT0 are ignored.

## Benches
- `cfilt_tb_ac` (MC: yes): sweeps all 32 trim codes (AC, Q at -90 deg), keeps the one whose centre is nearest
  2 MHz (MEAS trim_code), then: op (idd_ma), AC with Q at -90 deg (positive frequency) and +90 deg (negative),
  `.noise` at fc. Full form: 400 instead of 100 points/decade.
- `cfilt_tb_cmkick`: 8 uA x 0.5 us current pulse into both I outputs (pure CM of the I channel excites both CM
  eigenmodes, I+Q and I-Q); cm_decay = max(|dCM_I|, |dCM_Q|, |CM_I - CM_Q|) 5 us after the kick over the deviation
  at the kick's end (the last term catches a filter that is already latched in its operating point). Full form:
  2 ns step and a second kick of opposite sign (cm_decay_neg, info).
- `cfilt_tb_iip3`: trim search as above, then two complex tones (1.9/2.1 MHz) in transient, single-bin DFT of
  the last 10 us; iip3_dbv = A_dBV + (fund - IM3)/2, worse side.

## Planted fault: MNEG removed (tests/cases/cfilt_no_mneg)
Run by hand (same benches, ci form, tr): tt fc 2.036, bw 2.035, gain 13.97, irr 17.6, cm_decay 0.987;
ss_hot fc 1.978, bw 1.984, gain 14.6, cm_decay 0.969; ff_cold fc 2.647 (operating point latched: I CM 0.296 V,
Q CM 0.071 V), bw 2.60, cm_decay 5.55. Through the flow's variant mechanism at tt: FAIL cfilt_stable (0.987),
cfilt_bw, cfilt_irr, cfilt_gain, cfilt_rej3, cfilt_rej6. cfilt_fc fails at ff_cold (2.65 MHz) but not at tt:
the centre is g_IM/C, which MNEG does not set; what MNEG sets is the damping (BW) and the CM stability.

## Change log
- 01:43 first freeze (NMOS L = 1 um, 3-bit trim FT2..FT0).
- 01:49 re-freeze: MC image rejection failed (irr min 23.6 dB over 5 samples): NMOS L 1 -> 3 um (9x area);
  ss_hot/ff_cold spread needed more trim range: 4 bits.
- 01:59 final: view agreement of fc (3 %) needs a finer trim than 4 linear bits allow at the low end: 5 bits
  (FT4 added), LSB IREF/32, base 14/32; NMOS L 3 -> 6 um (NEG 14u) and PMOS tail units 2u/2u -> 1u/4u (tail
  current I/Q mismatch was the largest image-leakage term); C 33u x 33u.

## Open points
- In-band IIP3 is -43..-49 dBV at the filter input (weak-inversion pseudo-differential gm cells with ~30 dB gain).
  Info metric only; the chain's IIP3 budget (hand.tcl) should check it against the gain in front of the filter.
- Input CM window 0.15..0.5 V (PMOS pair): the TIA's output CM must sit in it (or a level shift is needed).
- The trim code is found per corner by the bench (an on-chip calibration loop would be needed in silicon).
