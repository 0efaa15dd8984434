# Issue 3 (RF core) -- session 2 report (2026-12-16)

Everything below was run in this session; figures are copied from ngspice output / build/results.csv.
Clean clone (before the last three commits, which touch only rx_tb_stack.spice -- not in make test -- and docs; flow tests re-run after them: 41 passed, 0 failed) `git clone /work/main /tmp/clean && cd /tmp/clean && JOBS=6 make test`: **68 passed, 0 failed**
(6 min 26 s; check-lmv / check-tia full checks listed as known failing, every other row of both blocks checked).

**State: blocked on three rows (lmv_amp, lmv_cg, tia_zcm); every other issue-3 row passes at tt, ss_hot, ff_cold.**
The limits were not touched (milestone 1 froze them).

## What changed
- qlna: bias mirror 1:28 -> 1:24 (the LMV's 0.24 mA per path; the chain was over its 0.75 mA budget at tt).
  beh refit. One shared off-chip L-section fixture `blocks/qlna/qlna_fixture.spice` (100 pF, 4.9 nH series,
  0.31 pF shunt) now used by the qlna and every rx bench (chain S11 -8 dB -> -17..-23 dB).
- tia: differential gm-boost amplifier (NMOS pair, 10 uA from IREF, AC-coupled into split CG gates):
  Zin 1.5-1.9 kohm -> 0.36-0.48 kohm with zt unchanged. beh refit.
- lmv (helper): RF common-mode current measured (only 0.33 of it reached the IF pins); fixes: lock link
  200 ohm + 0.5 pF -> ~3 kohm rppd (it carried 0.30 of the I path's RF into the Q tank), tank varactor made
  differential (floating n-well node), bank pull-downs via 50 kohm rppd (less tank CM capacitance), NMOS 20u,
  PMOS 56u. Bench bug fixed: the conversion DFT window now sits where fosc is measured and uses the IF measured
  there. Conversion gain -18.2 -> -11.4 dB (tt). beh refit.
- lmv (lead): 2 pF cap_cmim from each IF pin to VSS. In the stack the TIA input (~570 ohm per side at the LO)
  kept the PMOS sources off RF ground and the conversion collapsed to -31 dB (lmv bench -11 dB with ideal IF
  sources); with the caps -23 dB and the LO 0.195 -> 0.222 V. Finding for the next spec revision: this topology
  wants the IF node LOW at the LO, so the inductive tia_zcm row (from the paper's wording) works against it.
- tank: rows re-run at all 11 signoff corners after the varactor/bank change: 88 pass, 0 fail.
- Stack NF bench `blocks/rx/rx_tb_stacknf.spice` (transient noise with injected sources: source, QLNA excess from
  an in-deck .noise, TIA input-referred noise from an in-deck .noise, LMV switch channel noise from replica pairs);
  its processing is checked on an ideal multiplier by `blocks/rx/nfval_stack_method.spice` (flow test).
- `make bench ... BENCH=name` selects benches. Tests: known-failing blocks still check every other row;
  replica sizes of the NF bench held equal to lmv.spice; NF-processing known-answer test.
- spec/hand_analysis.md section 4: revision with the swing bound (below); limits unchanged.

## Measured per corner (tr; ci form)
| block | metric | tt | ss_hot | ff_cold | limit | state |
|---|---|---|---|---|---|---|
| qlna | gm (port-referred) mS | 5.40 | 5.50 | 5.44 | >= 5 | PASS (8 % margin tt) |
| qlna | I/Q amplitude error dB | 0.382 | 0.259 | 0.253 | <= 0.6 | PASS; MC 5: max 0.425 |
| qlna | I/Q phase error deg | 0.72 | 1.09 | 1.02 | <= 3 | PASS; MC max 1.57 |
| qlna | NF dB | 11.53 | 11.23 | 11.69 | <= 13 | PASS |
| qlna | S11 dB | -19.22 | -18.79 | -20.32 | <= -10 | PASS |
| qlna | IIP3 dBm (-50 dBm tones, floor-limited) | -3.32 | -3.79 | -3.02 | >= -20 | PASS |
| qlna | current mA (bench, drains at 0.40 V) | 0.438 | 0.426 | 0.444 | info | |
| lmv | fosc MHz (code 011, VTUNE 0.6 V) | 2382.8 | 2368.9 | 2397.2 | 2300..2600 | PASS |
| lmv | LO amplitude V (diff) | 0.256 | 0.263 | 0.227 | >= 0.4 | **FAIL** |
| lmv | start-up us | 0.218 | 0.278 | 0.185 | <= 10 | PASS |
| lmv | conversion gain dB | -11.38 | -13.24 | -11.30 | >= -5 | **FAIL** |
| lmv | current mA | 0.497 | 0.492 | 0.503 | <= 0.6 | PASS |
| tia | Zin diff ohm (2 MHz) | 444.7 | 477.0 | 362.2 | <= 1000 | PASS |
| tia | Zcm phase deg (2440 MHz) | -7.97 | -9.15 | -6.37 | >= 30 | **FAIL** |
| tia | zt kohm | 11.73 | 12.58 | 10.48 | >= 10 | PASS |
| tia | output noise nV/rtHz (2 MHz) | 63.1 | 69.4 | 54.2 | info | |
beh views: all rows agree (qlna amp gap <= 0.11 dB, phase <= 0.36 deg; lmv fosc <= 0.09 %, start-up <= 7.4 %;
tia zt <= 0.95 %).

## Stack (QLNA + LMV + 2 TIA, tt) -- see blocks/rx/README_stack.md
After adding 2 pF RF ground per LMV IF pin (tt, `make bench BLOCK=rx BENCH=stack,stacknf CORNERS=tt VIEW=tr MODE=full`)

| metric | value | how |
|---|---|---|
| stack_idd_ma | 0.557 mA | VDD, IREFs excluded, oscillating average |
| LO | 0.222 V diff, 2400.96 MHz (10 ps) / 2388.19 MHz (20 ps) | tail 0.433 V, IF 0.680 V, TIA out 1.023 V |
| conversion gain, IF sweep (vs port, -60 dBm per tone, 10 tones, 20 ps, scratch copy of the bench) | 0.5 MHz 0.1, 1 MHz 11.0, 1.5 MHz 12.6, **2 MHz 12.3**, 2.5 MHz 10.7, 3 MHz 8.8, 4 MHz 7.7, 5 MHz 7.7, 7 MHz 5.2, 10 MHz 3.8 dB | DFT over 2 us, integer periods |
| stack_gain5_db (two -50 dBm tones, 5 MHz) | +11.1 dB | bench, full form |
| stack_gain_db (one -60 dBm tone, 2 MHz) | -13.5 dB -- **invalid**: run 3 never ran (ngspice `&tstop2: no such variable`: a run-1 vector is not visible from the run-2 plot) and the DFT read the IM3 of run 2; bench fixed (strings), re-run: **+10.8 dB** at 2 MHz (tt, full form, 10 ps; the 10-tone sweep at 20 ps gave 12.3 dB) | bench, full form |
| stack_iip3_dbm | -32.7 dBm (tones at +5/+8 MHz, IM3 at 2 MHz) | bench, full form |
| NF-bench tone gains (vs source EMF; +6 dB for vs port) | 6.3 dB at 1 MHz, 3.9 dB at 14 MHz | -46 dBm tones, noise subtracted |
| stack_nf_db (SSB, 2.6-12.4 MHz) | **27.7 dB** (+-2 dB one sigma; the gain is not flat over the band -- the sweep puts the band's mean ~3.7 dB below the two tones' mean, so the NF at the band is nearer 31 dB) | transient noise, rx_tb_stacknf |
| output noise | 40.7 nV/rtHz diff (2.6-12.4 MHz) | |
| in-deck: QLNA NF / TIA input noise | 10.5 dB / 5.38 pA/rtHz | .noise |

Friis cross-check: TIA input noise 5.4 pA/rtHz referred through the LMV (-23 dB: x0.071) and the QLNA (3.6 mS
per port volt) to the source EMF is ~42 nV/rtHz against 0.91 nV/rtHz of the 50 ohm source: F ~ 2 + 2100, i.e.
~33 dB; the transient figure (28-31 dB) is in that range. The stack NF is set by the TIA noise behind the LMV's
conversion loss: the LMV conversion (and so the LO amplitude bound) is the lever, not the noise of any block.


## NF method validation
- Ideal +-1 commutator (session 1, blocks/lmv/nfval_ideal_mixer.spice): conversion gain 0.63664 (2/pi = 0.63662),
  SSB NF 4.29 dB against 3.92 dB theory for a flat source (the issue's 3.6 dB is the figure with the trnoise
  roll-off; shared notes: 3.58 dB) -> +-0.5 dB method tolerance.
- Stack-bench processing (this session, blocks/rx/nfval_stack_method.spice, ideal multiplier, known 3.01 dB):
  tone gain 0.986-1.013; NF mean 2.91 dB over 7 runs (per-run sigma 0.72 dB at 2^20 points): unbiased; one
  2^17-point stack record therefore carries ~+-2 dB.
- Stack NF 27.7 dB (+-2 dB), Friis estimate ~33 dB (above).

## Why three rows are blocked (numbers)
- lmv_amp / lmv_cg: each tank node swings between the TIA input (VDD - Vgs of the CG device that carries the
  whole stack current: 0.678 V tt, 0.605 V ss_hot) and the NMOS tail (QLNA drain, floor 0.30 V). The
  differential amplitude is bounded by V_IF - V_tail = 0.38 V (tt) / 0.31 V (ss_hot) -- below 0.4 V before
  any loss; measured amplitudes follow the bound within a few per cent (tail pulled to 0.31 V at tt: 0.366 V).
  Conversion gain -11.4 dB = 0.62 (RF CM current reaching the PMOS pair; the rest goes into the spiral's
  117 fF/side shield capacitance) x ~0.65 (soft switching at this swing) x 2/pi. Meeting -5 dB and 0.4 V needs
  ~0.1-0.2 V more across the cell: a TIA not in series with the stack, or a QLNA at ~0.2 V -- an architecture
  decision for the team, not a sizing step.
- tia_zcm: an inductive CM input at 2.44 GHz needs the CG gate driven against the source faster than its
  gate-node capacitance; at L = 0.13 um Cgd ~ Cgs, and narrowing the CG below 36 um drops the input level under
  the LMV's floor. Measured: boost tail 18/27/36/70/100/134 uA -> +0.5/+5.2/+8.7/+17.7/+22.4/+22.4 deg (tt);
  an ideal transconductor needs ~1 mS per side (>= 0.1 mA) for +34 deg. 10 uA was kept (zin passes; the chain
  budget cannot take 0.2 mA more).

## Chain (not in an open issue), tr
S11 -19.35 / -23.05 / -16.96 dB PASS; current 0.733 / 0.666 / 0.810 mA (ff_cold FAIL: QLNA drain at 0.52 V, L = 0.13 um
output conductance -> 0.285 mA per path).

## Review of the change (left for later, on purpose)
- rx_tb_stack.spice and rx_tb_stacknf.spice each write out the same stack instances (QLNA, LMV, 2 TIA, bias
  sources); a shared `rx_stack_fixture.spice` include would serve both. nfval_stack_method.spice repeats the NF
  bench's FFT processing on purpose (known-answer check of identical code); an ngspice `source`d script could
  make it literally one piece.
- The bench runner does not turn ngspice control-script errors (e.g. `no such variable`) into run errors: the
  stack bench's run 3 failed silently this session and reported a wrong number. Fix in flow/bench.tcl: flag
  `Error:` lines other than the known batch-mode notice.
