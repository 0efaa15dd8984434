# qlna -- quadrature LNA (ISSCC 2015 13.6, Fig. 13.6.2)

Transistor view `qlna.spice` (`.subckt qlna`), behavioural view `qlna_beh.spice` (`.subckt qlna_beh`, same pins),
benches `qlna_tb_iq.spice` (I/Q error, gm, S11, NF, current, trim search; `* MC: yes`) and
`qlna_tb_iip3.spice` (two-tone IIP3). No layout yet.

## Pins

```
.subckt qlna RFIN OUT_I OUT_Q IREF EN TRIM2 TRIM1 TRIM0 VDD VSS
```

| pin | what |
|---|---|
| RFIN | RF input. DC sits at the bias voltage (~0.43 V), so AC-couple it or drive it at that level. The 50 ohm match is an external series inductor (see "Matching fixture"). |
| OUT_I, OUT_Q | drain currents of the I and Q devices. In the chain they feed the tails of the LMV cell's NMOS cross-coupled pairs. The benches hold them at 0.40 V. |
| IREF | reference current in, 10 uA nominal. It is sunk into the NMOS bias diode. |
| EN | 1 (VDD) = on. 0 = off: the diode node is pulled to VSS, and measured drain currents drop to 3 nA each. |
| TRIM2..0 | 3-bit RC trim, code = 4*TRIM2 + 2*TRIM1 + TRIM0. A higher code gives a larger RC, so a lower quadrature frequency. Each step moves the I/Q amplitude ratio by about 0.55 dB, over a 3.8 dB span. |
| VDD, VSS | supply. VDD only feeds the EN and TRIM inverters; the LNA current enters at OUT_I/OUT_Q. |

**Deviation from the brief's suggested pins:** the trim has 3 bits (TRIM2 added), not 2. Why:

- A 2-bit version was built and verified first: `TRIM1 TRIM0`, levels placed at RC x {1, 1.21, 1.28, 1.49}.
- It met the three ci corners: amp_err_db 0.16-0.38 dB.
- It failed the mismatch MC: amp_err_db:max = 0.87 dB over 5 samples.
- Mismatch alone moves the I/Q ratio by up to 0.9 dB at tt. That lands in the 1.7 dB gap between two codes.
- Four levels cannot cover both the +-1.85 dB R/C corner shift and the MC spread with a residual under 0.6 dB.
- With 3 bits and uniform 0.55 dB steps, MC amp_err_db:max = 0.36 dB.

The chain netlist (rx) needs the extra pin.

## Circuit

- **I path (low pass):** RFIN -> R1 -> gate_i, with C1 from gate_i to VSS.
- **Q path (high pass):** RFIN -> C2 -> gate_q, with R2 from gate_q to vbias_rf (decoupled).
- **Phase:** with R1*C1 = R2*(C2+Cgs), the two drain currents are 90 deg apart at every frequency.
- **Amplitude:** the I/Q ratio is 1/(w*R2*C2), so it is 0 dB at 1/(2*pi*R2*C2), about 2.44 GHz. Over 2400-2483.5 MHz the ratio moves only +-0.15 dB.
- **What the trim adjusts:**
  - The amplitude ratio depends only on R2*C2. So the precise trim is on R2: three binary-weighted rppd branches in parallel with R2, each switched to vbias_rf by an NMOS driven by the inverted bit. A bit = 1 removes conductance.
  - I-side binary-weighted cap_cmim switched to VSS follow the same bits, so R1*C1 tracks and the phase stays within about 1 deg at every code.
  - The bench finds the code per corner and prints `MEAS trim_code`.
- **Bias:** IREF 10 uA goes into the diode XMB (W = 5u, L = 0.13u, one finger of the same 5 um unit as the signal devices), giving a mirror ratio of 28.
  - The diode node reaches vbias_rf through XRF (~20 kohm) and XCD (7.4 pF), which keep the diode noise off gate_q.
  - gate_q is biased through R2. gate_i is biased through R1 and XRB (10 kohm, RFIN to vbias_rf).
  - No ideal elements are used.

Key sizes and their reasons are in the header of `qlna.spice`:

| device | size | value | why |
|---|---|---|---|
| XMI, XMQ | sg13_lv_nmos 140u/0.13u, ng=28 | 0.269 mA each at tt, Vgs 0.43 V, gm ~5.5 mS | weak/moderate inversion for gm per current; Vdsat ~0.1 V = one overdrive |
| XR1 | rppd w=8u l=2.665u | 95 ohm | I-side series R; wide for matching |
| XR2 | rppd w=8u l=3.665u | 128 ohm, in parallel with the trim branches | Q-side R; it also sees the 9 ohm of XCD |
| XC1, XC2 | cap_cmim 19.75u x 19.75u | 0.59 pF | C0 >> Cgs |
| XCT0..2 | cap_cmim 6.3 / 8.91 / 12.6 um | 60 / 120 / 240 fF | binary-weighted; switched by NMOS W = 5 / 10 / 20 um to VSS |
| XRT0..2 | rppd w=2u, l = 11.5 / 5.635 / 2.7 um | 1.5k / 0.77k / 0.39k | in series with NMOS switches W = 5 / 10 / 20 um (Ron ~450 / 225 / 112 ohm) |
| XRB, XRF, XCD | rppd 10k, rppd 20k, cap_cmim 70 x 70 um | | bias feed and filter |

## Matching fixture (bench only, external to the block)

50 ohm source -> 100 pF DC block -> **3.3 nH series inductor** -> RFIN.

- Zin of the network is (R + 1/sC)/2, about 50 - j50 ohm. The series L resonates the -j50.
- The same fixture is used for every corner and trim code.
- The iip3 bench drives RFIN DC-coupled at the block's own bias (no DC block), for the reason given in the bench header.
- gm_ms is |I(OUT_I)| / |V(port)|, where the port is the 50 ohm reference plane before the inductor.

## Measured figures

These are ci-form runs, `make bench BLOCK=qlna VIEW=tr|beh CORNERS=ci MC=5`, values as printed into `build/results.csv`. Run them with `JOBS=2`.

- The ci and full forms of the iq bench give identical figures: the worst points are the band edges, which both forms include.
- The full form of the iip3 bench was run at tt only.

Transistor view:

| metric | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| trim_code (iq) | 3 | 0 | 7 | |
| amp_err_db | 0.415 | 0.161 | 0.338 | <= 0.6 PASS |
| phase_err_deg | 1.17 | 0.51 | 0.044 | <= 3 PASS |
| gm_ms | **4.59** | **4.48** | **4.79** | >= 5 **FAIL** |
| gmq_ms (info) | 4.46 | 4.48 | 4.69 | |
| s11_max_db | -34.8 | -30.2 | -28.5 | <= -10 PASS |
| nf_db | 12.57 | 12.44 | 12.62 | <= 13 PASS |
| iip3_dbm (-50 dBm tones; numerically floor-limited, see below) | -2.34 | -2.88 | -2.34 | >= -20 PASS |
| idd_ma (both drains + VDD pin, IREF excluded) | 0.538 | 0.525 | 0.547 | |

Full-form iip3 at tt (tr):

| tone level | result |
|---|---|
| -50 dBm | iip3 -2.34 dBm |
| -30 dBm | iip3 -0.12 dBm |
| -25 dBm | iip3 -0.11 dBm |
| IM3 slope, -30 to -25 dBm | 3.01 dB/dB |

Monte Carlo (tr, tt mismatch, 5 samples, seeds base+0..4):

| metric | range | mean / std |
|---|---|---|
| amp_err_db | 0.179 - **0.363** | PASS <= 0.6 |
| phase_err_deg | 0.94 - 1.70 | |
| trim codes | 2 - 4 | |
| gm_ms | 4.08 - 5.25 | mean 4.51 |
| nf_db | 11.97 - 13.14 | |
| idd_ma | 0.497 - 0.627 | std 0.052 |

Behavioural view:

| metric | tt | ss_hot | ff_cold |
|---|---|---|---|
| trim_code | 3 | 0 | 7 |
| amp_err_db | 0.251 | 0.238 | 0.191 |
| phase_err_deg | 1.51 | 0.50 | 0.75 |
| gm_ms | 4.50 | 4.55 | 4.46 |
| s11_max_db | -22.0 | -19.1 | -26.1 |
| iip3_dbm | -1.27 | -1.29 | -1.23 |

Agreement of the behavioural view with the transistor view (`make agree`):

| gap | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| amp_err_db | 0.165 | 0.077 | 0.147 | <= 0.2 PASS |
| phase_err_deg | 0.34 | 0.01 | 0.71 | <= 1 PASS |

Behavioural fit:

- The model is the ideal first-order RC network, with B-source drain currents of the form idc + gm*vk*tanh(v/vk).
- R and C scale with the corner's `rsh_rppd` and `cap_carea`.
- r2, c1, c2, the gate loads and an effective R2 temperature coefficient were fitted to the tr view at the three ci corners; the values are in the file header.
- vk = 0.17 V: the tr view has IIP3 of about 0 dBm and the beh view +1.6 dBm at -30 dBm tones.
- The behavioural view has no noise.

## Open problems

1. **qlna_gm fails: 4.48-4.79 mS against >= 5 mS.**
   - Device gm is about 5.5 mS at 0.27 mA. The gate sees only ~0.83 of the port amplitude, because of the Cgs divider on the Q side and Cgs loading on the I side.
   - gm scales with the current. A variant with W = 160u and mirror ratio 32 was checked on the earlier 2-bit version of the design: 0.31 mA per device (0.61 mA total) gave gm_ms 5.01 / 5.24 / 5.49 mS (tt / ss_hot / ff_cold).
   - I kept 0.27 mA per device: 0.54 mA total, against hand.tcl's 0.50 mA stack inside the 0.75 mA chain limit.
   - The same effect can be had by raising IREF to ~11.5 uA. It is the lead's choice between chain current and qlna_gm.
2. **NF 12.4-12.6 dB at the corners**, passing the revised 13 dB limit.
   - The MC maximum is 13.14 dB (one sample). The NF row applies to corners, not mc, but the margin is thin.
   - Noise budget at tt (I-path output noise, A/rtHz; `.noise` contributions, measured on the 2-bit version at code 1):

     | source | noise |
     |---|---|
     | XMI total | 8.0e-12 |
     | of which channel | 6.8e-12 |
     | of which induced gate | 4.2e-12 |
     | XR1 | 3.0e-12 |
     | 50 ohm source | 2.1e-12 |
     | XR2 | 1.1e-12 |

   - Only more gm helps.
3. **IIP3 at the specified -50 dBm is at the simulator's numerical floor.**
   - IM3 reads about 6e-11 A (-97 dBc) with a fixed 15.26 ps step.
   - The true IIP3 is about 0 dBm: -30 and -25 dBm tones give slope 3.0.
   - So iip3_dbm (-2.3 to -2.9 dBm) reads low. It passes -20 with wide margin.
   - Two approaches failed and are not used:
     - ngspice `linearize` + `fft` left a -52 dBc leakage skirt even on a linear RC circuit. The bench uses a direct trapezoid DFT of the raw time points instead.
     - The adaptive step left a -75 dBc floor.
   - Suggestion for the spec: define qlna_iip3 at -30 dBm tones, or accept a floor-limited lower bound.
4. **Mirror mismatch.**
   - The single-finger 5u x 0.13u diode gives idd_ma std 0.052 mA (~9 %) in MC, and gm follows it.
   - A larger diode needs either more IREF at the same ratio, or a longer L. L = 0.26u was tried: it changes Vt so much (halo/short-channel) that the ratio collapsed (17 uA out), so it is not usable.
   - Suggestion: IREF 20 uA into a 2-finger diode, if the bias generator can afford it.
5. **Drain voltage.** The benches hold the drains at 0.40 V, per the brief (0.3-0.5 V). hand.tcl assumes ~0.2 V for the QLNA drain in the stack. This was not simulated at 0.2 V. With Vdsat ~0.1 V the current should hold, but the mirror ratio will shift slightly.
6. No layout or PEX yet. No signoff-corner run yet; only the ci set was run.

## Packages

None installed; only the tools already on the machine were used.
