* tank_var.spice -- one side of the tank's MOS varactor (inversion-mode PMOS, AC-coupled gate)
* Pins: LO (tank node), VTUNE (tuning voltage: source = drain = n-well), VSS.
* Circuit: cap_cmim Cc couples LO to the varactor gate var_g; rppd Rb holds the gate at VSS, so the varactor
*   bias Vgb = -VTUNE does not depend on the LO common mode of the LMV cell. PMOS with S = D = n-well = VTUNE:
*   VTUNE 0 V -> depleted (Cmin, higher f), VTUNE 1.2 V -> inverted (Cmax, lower f).
* Sizes (v2, scaled to the 12.6 nH spiral): PMOS 11 cells of w=4u l=0.25u ng=2 (m=11), rfmode=1 (the kit's
*   RF description: gate resistance, NQS channel, well/junction resistances). Cc 24x24 um (~0.86 pF).
*   Rb rppd 0.5u x 160u: at 0.5u x 40u the bias resistor set the varactor Q (18 at VTUNE 0); x160 gives
*   (ngspice, tt, 2.44 GHz, this side alone, C from LO to VSS): 79 fF / Q 39 at VTUNE 0, 120 fF / Q 14 at
*   0.4 V (C-V transition), 151 fF / Q 31 at 0.6 V, 159 fF / Q 59 at 1.2 V.
*   Short L and many small cells because the kit's RF model gives one long wide device Q < 5 (one gate
*   resistance per instance). Without rfmode the quasi-static PSP reads Q > 6000: not believable, not used.
.subckt tank_var LO VTUNE VSS
XCc  LO    var_g cap_cmim w=24u l=24u
XRb  var_g VSS   VSS rppd w=0.5u l=160u
XMv  VTUNE var_g VTUNE VTUNE sg13_lv_pmos w=4u l=0.25u ng=2 m=11 rfmode=1
.ends tank_var
