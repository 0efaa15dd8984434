* tank_beh.spice -- DALIR LO tank, behavioural view (same pins as tank.spice)
* Pins: LO_P LO_N VTUNE B2 B1 B0 VSS (see tank.spice).
* Model: ideal L + series R (spiral, with the same metal TCR as spiral.spice), a parallel R for the
*   varactor/switch loss, fixed C per side, varactor C per side as a tanh of VTUNE, and a
*   differential bank C switched by tanh of each bit voltage (threshold 0.55 V).
*   Every C is scaled by the kit's MIM corner parameter cap_carea (cornerCAP.lib) so the view follows the
*   MIM corner like the transistor view (the varactor part is MOS in tr; scaling it too is a simplification
*   that makes the beh band move ~1 % more than tr at the MIM corners).
* Values (v2): fitted to the tr view at tt: L_eff 12.575 nH and spiral Q 12.45 (spiral_report.md) -> r_ser
*   15.48 ohm; c_fix from code 0 VTUNE 0, c_var from code 0 VTUNE 0..1.2, c_lsb from code 7 (differential);
*   r_par 26 kohm from the tr tank Rp 2198 ohm at 2437 MHz (tt). The spiral's own C is inside l_diff.
*   Self-contained; needs cornerCAP.lib loaded (cap_carea), as every DALIR bench does. c_fix assumes the
*   bench load of 240 fF per side (tank_tb_tune.spice), like the tr view.
.subckt tank_beh LO_P LO_N VTUNE B2 B1 B0 VSS
.param l_diff=12.575n r_ser=15.48 c_fix=0.343p c_var=0.0673p v_mid=0.4 v_slope=5 c_lsb=0.00892p r_par=26k
.param k_mim='cap_carea/1.5e-15'
Lb    LO_P  beh_m  {l_diff}
Rb    beh_m LO_N   {r_ser} tc1=3.9e-3
Cfp   LO_P  VSS    {c_fix*k_mim}
Cfn   LO_N  VSS    {c_fix*k_mim}
Cvp   LO_P  VSS    C='k_mim*c_var*0.5*(1+tanh(v_slope*(v(VTUNE)-v_mid)))'
Cvn   LO_N  VSS    C='k_mim*c_var*0.5*(1+tanh(v_slope*(v(VTUNE)-v_mid)))'
Cbank LO_P  LO_N   C='k_mim*c_lsb*(4*0.5*(1+tanh(20*(v(B2)-0.55)))+2*0.5*(1+tanh(20*(v(B1)-0.55)))+0.5*(1+tanh(20*(v(B0)-0.55))))'
Rpar  LO_P  LO_N   {r_par}
.ends tank_beh
