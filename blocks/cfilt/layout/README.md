# cfilt layout

`cfilt.tcl` is the placement table of the complex gm-C filter; sizes and connectivity come from the
transistor view (`../cfilt.spice`, `../cfilt_pole.spice`, `../cfilt_bias.spice`), so a size change needs only
a re-run: `make layout drc lvs pex BLOCK=cfilt` (flow: `flow/layout.tcl`, library: `flow/layout/lib.tcl`,
see `flow/layout/README.md`). `cfilt.png` is the picture (KLayout, kit colours).

Floorplan, bottom to top: bias NMOS row (reference diode and PBIAS mirror in the middle, trim segments and
switches split left/right, taken from the netlist so a trim bit more or less needs no edit), bias PMOS row,
then per pole: NMOS I row and NMOS Q row (same order, P side mirrored to N side: MIM MNEG MRE | MRE MNEG MIM,
dummies at both ends), PMOS row (input pairs around their tail, I then Q, dummies at both ends), MIM row
(each 33 um cap as 2x2 units of 16.5 um, I and Q units interleaved). Every MOS row has its own tap ring.
Routing: Metal3 tracks in channels between rows, Metal4 columns at the right; supplies 2 um wide, nets that
carry DC current (drains/sources) 1 um wide, gate-only nets 0.3 um. Pins are Metal4 labels on the columns.

Measured on the netlist frozen 2026-12-16 01:59 UTC (final layout run 02:45-02:58 UTC, 8-core host shared
with other jobs, load ~11):

| step | result | time |
|------|--------|------|
| layout | 521.0 um x 363.5 um = 0.189 mm^2 | 7-20 s |
| DRC (kit deck, --no_density, 2 processes) | 0 violations | 183 s (109 s on a quieter host) |
| LVS (kit deck, flat) | netlists match: 51 MOS + 4 MIM after the deck's device combination, 17 pins | 26 s |
| PEX (Magic RC) | `build/pex/cfilt/cfilt_pex.spice`: 688 devices (fingers and dummies), 2788 R, 2008 C | 2 s |

PEX check (ngspice op, tt, inputs at 0.30 V, IREF 10 uA, EN high, trim 01000): outputs 0.2382 / 0.2391 V
(OUTI_P / OUTI_N) against 0.2378 V in the transistor view; the 0.9 mV P/N difference is wire resistance (it was
2.4 mV with 0.3 um signal tracks, hence the 1 um tracks for current-carrying nets).

Parasitic C that matters (Magic, per output node, e.g. s1i_p): ~300 fF to substrate, 63 fF to its
complement (s1i_n), 35 fF to s1q_n (mostly the MIM devices' own gate/drain wiring). Track spacing was raised to
2 um because of it (0.4 um gave 187 fF P-N and 125 fF I-Q coupling, IRR 28.4 dB in PEX at tt and fc 1.788 MHz
-- FAIL -- at ss_hot with the trim at its end).

`make bench BLOCK=cfilt VIEW=pex` with this layout: ss_hot -- all 8 spec rows pass, but the trim search ends at
code 31 (the maximum) with fc 1.871 MHz (tr view: code 30, fc 2.010 MHz); so there is no trim margin left in
the extracted view at ss_hot. tt (PEX, this layout): trim 16 (tr 12), fc 1.981 MHz, bw 0.920 MHz, gain 30.28 dB,
IRR 30.32 dB, rej 3 MHz 25.11 dB, rej 6 MHz 36.85 dB, idd 0.0768 mA (tr 0.0671 mA), all rows pass.

Not done: finger-level interdigitation or 2-D common centroid of the pairs (the kit generator draws one device
per cell; matching here is by row symmetry and dummies). Area is not optimised (one channel per row).
