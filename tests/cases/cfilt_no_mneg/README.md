# cfilt_no_mneg -- planted fault: the MNEG cross-coupled pairs removed from the complex filter

`cfilt_pole.spice` here replaces `blocks/cfilt/cfilt_pole.spice`: the same section with the four MNEG devices
(XMNGIP, XMNGIN, XMNGQP, XMNGQN) deleted; nothing else changes. (tests/blocks.test copies the block to
build/variants/, lays this file over it, runs the benches at tt, tr view, and requires the check to fail.)

What it proves: the paper's claim for the MNEG pair (ISSCC 2015 13.6, Fig. 13.6.4). In our section the MIM
devices couple I->Q and Q->I with the same sign for common-mode signals, so the common-mode loop gain is
(g_IM / g_CM)^2. With MNEG, g_CM = g_RE + g_NEG = 1.31 g_IM (widths 24 + 15.25 vs 30 um): damped. Without it
g_CM = g_RE = 0.8 g_IM: the loop latches, and the differential damping is g_RE alone (no negative
resistance), so the band widens and the gain drops. Rows that must fail: cfilt_stable (cm_decay) and, at the
fast/cold corner, cfilt_fc.

Measured by hand (scratch copies of the benches, ci form, tr view, 2026-12-16):

| corner  | fc_mhz | bw_mhz | gain_db | irr_db | rej_3mhz_db | cm_decay | (healthy filter, same corner)            |
|---------|--------|--------|---------|--------|-------------|----------|------------------------------------------|
| tt      | 1.883  | 2.037  | 10.52   | 16.43  | 13.17       | 0.973    | fc 2.037 bw 0.935 gain 28.33 cm 5.0e-08  |
| ss_hot  | 2.009  | 2.189  | 10.58   | 16.33  | 12.21       | 0.959    | fc 2.007 bw 0.947 gain 28.18 cm 2.6e-08  |
| ff_cold | 3.170  | 3.366  |  9.36   | 16.71  |  7.25       | 5.73     | fc 1.948 bw 0.863 gain 28.94 cm 9.1e-08  |

At ff_cold the operating point itself is latched (I outputs at 0.273 V, Q outputs at 0.067 V): the trim search
finds no code that centres the response (best fc 3.17 MHz, FAIL of cfilt_fc). At tt and ss_hot the operating
point is the symmetric (unstable) equilibrium, which the 8 uA common-mode kick knocks over: cm_decay ~0.97
(limit <= 0.1). bw, gain, irr and rej rows fail too.
