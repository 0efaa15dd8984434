* tank_beh.spice -- DALIR LO tank, behavioural view (same pins as tank.spice)
* Pins: LO_P LO_N VTUNE B2 B1 B0 VSS (see tank.spice).
* Model: ideal L + series R (spiral, with the same metal TCR as spiral.spice), a parallel R for the
*   varactor/switch/substrate loss, fixed C per side, varactor C per side as a tanh of VTUNE, and a
*   differential bank C switched by tanh of each bit voltage (threshold 0.55 V).
*   Every C is scaled by the kit's MIM corner parameter cap_carea (cornerCAP.lib) so the view follows the
*   MIM corner like the transistor view (the varactor part is MOS in tr; scaling it too is a simplification).
* Values: fitted to the tr view at tt (blocks/tank/README.md): L_eff 4.84 nH, spiral Q 10.1 -> r_ser 7.33 ohm,
*   tank Rp 662 ohm at 2430 MHz -> r_par 5.1 kohm (trimmed on the bench); code 0 VTUNE 0 -> c_fix;
*   code 0 VTUNE 0..1.2 -> c_var; code 7 -> c_lsb (differential).
*   Self-contained; needs cornerCAP.lib loaded (cap_carea), as every DALIR
*   bench does. c_fix assumes the bench load of 200 fF per side (tank_tb_tune.spice), like the tr view.
.subckt tank_beh LO_P LO_N VTUNE B2 B1 B0 VSS
.param l_diff=4.84n r_ser=7.33 c_fix=1.178p c_var=0.2334p v_mid=0.4 v_slope=5 c_lsb=0.0432p r_par=5.1k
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
