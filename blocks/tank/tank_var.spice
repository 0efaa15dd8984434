* tank_var.spice -- one side of the tank's MOS varactor (inversion-mode PMOS, AC-coupled gate)
* Pins: LO (tank node), VTUNE (tuning voltage: source = drain = n-well), VSS.
* Circuit: cap_cmim Cc couples LO to the varactor gate var_g; rppd Rb holds the gate at VSS, so the varactor
*   bias Vgb = -VTUNE does not depend on the LO common mode of the LMV cell. PMOS with S = D = n-well = VTUNE:
*   VTUNE 0 V -> depleted (Cmin, higher f), VTUNE 1.2 V -> inverted (Cmax, lower f).
* Sizes: PMOS 32 cells of w=4u l=0.25u ng=2 (m=32), rfmode=1 (the kit's RF description: gate resistance, NQS
*   channel, well/junction resistances). Measured in ngspice (tt, 2.44 GHz, Vg = 0): 231 fF / Q 49 at
*   VTUNE 0, 542 fF / Q 60 at 1.2 V, Q 12 in the transition (0.4 V). Short L and many small cells because
*   the kit's RF model gives one w=64u l=0.5u ng=32 device Q < 5 (one gate resistance per instance).
*   Without rfmode the quasi-static PSP reads Q > 6000: not believable, not used.
*   Cc 40x40 um (~2.4 pF) >> varactor so the tuning ratio is kept; Rb rppd 0.5u x 40u (~20 kohm, wRC >> 1).
.subckt tank_var LO VTUNE VSS
XCc  LO    var_g cap_cmim w=40u l=40u
XRb  var_g VSS   VSS rppd w=0.5u l=40u
XMv  VTUNE var_g VTUNE VTUNE sg13_lv_pmos w=4u l=0.25u ng=2 m=32 rfmode=1
.ends tank_var
