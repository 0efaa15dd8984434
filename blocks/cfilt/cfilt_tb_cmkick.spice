* cfilt_tb_cmkick.spice -- common-mode stability of the complex filter (the MNEG pair's job)
* BENCH: cfilt common-mode kick on the I outputs in transient; residual CM deviation 5 us after the kick over its initial size
* VIEWS: tr beh pex
*
* Kick: an 8 uA, 0.5 us current pulse into BOTH I outputs (OUTI_P and OUTI_N, same sign = pure common mode of the
*   I channel). Kicking only the I channel excites both CM eigenmodes of the MIM coupling loop: the I+Q mode
*   (always damped) and the I-Q mode, which latches when the CM conductance (g_RE + g_NEG) is below g_IM.
* dev(t) = max(|vcm_I(t) - vcm_I(0.9us)|, |vcm_Q(t) - vcm_Q(0.9us)|), vcm = (v(p)+v(n))/2.
* cm_decay = res(kick end + 5 us) / dev(kick end), res(t) = max(dev(t), |vcm_I(t) - vcm_Q(t)|).
*   By symmetry a healthy filter rests at vcm_I = vcm_Q; the |vcm_I - vcm_Q| term catches a filter that has
*   already latched in the operating point (then the kick only perturbs the latched state).
*   A damped loop reads << 0.1, a latch reads ~1 or more.
* Trim code fixed at 18 (= 1.0 x IREF, mid range: stability does not depend on the code, all gm scale together).
* Inputs held at the 0.30 V CM (no signal). Full form (@MODE@ = full): 2 ns step instead of 10 ns, plus a
*   second kick of opposite sign at 8 us, reported as cm_decay_neg (info).
.title cfilt_tb_cmkick
@LIBS@
@INCLUDE@
.temp @TEMP@
.option temp=@TEMP@
VDD   vdd  0 @VDD@
VREFS vrefs 0 @VDD@
IREF  vrefs iref 10u
VEN   en   0 @VDD@
VF4   ft4  0 @VDD@
VF3   ft3  0 0
VF2   ft2  0 0
VF1   ft1  0 @VDD@
VF0   ft0  0 0
VIP   inip 0 0.3
VIN   inin 0 0.3
VQP   inqp 0 0.3
VQN   inqn 0 0.3
IKP   0 outi_p PULSE(0 8u 1u 10n 10n 0.5u 1)
IKN   0 outi_n PULSE(0 8u 1u 10n 10n 0.5u 1)
IKP2  outi_p 0 PULSE(0 8u 8u 10n 10n 0.5u 1)
IKN2  outi_n 0 PULSE(0 8u 8u 10n 10n 0.5u 1)
Xdut  inip inin inqp inqn outi_p outi_n outq_p outq_n iref en ft4 ft3 ft2 ft1 ft0 vdd 0 @DUT@
.control
@MCSEED@
set mode = @MODE@
strcmp mode_ci $mode "ci"
if $mode_ci <> 0
  tran 2n 15u
else
  tran 10n 15u
end
let vci = (v(outi_p)+v(outi_n))/2
let vcq = (v(outq_p)+v(outq_n))/2
meas tran ci0 find vci at=0.9u
meas tran cq0 find vcq at=0.9u
let di = abs(vci - ci0)
let dq = abs(vcq - cq0)
meas tran di_a find di at=1.52u
meas tran dq_a find dq at=1.52u
meas tran di_b find di at=6.52u
meas tran dq_b find dq at=6.52u
meas tran di_c find di at=8.52u
meas tran dq_c find dq at=8.52u
meas tran di_d find di at=13.52u
meas tran dq_d find dq at=13.52u
let d0 = max(di_a, dq_a)
meas tran iq_b find vci at=6.52u
meas tran qq_b find vcq at=6.52u
meas tran iq_d find vci at=13.52u
meas tran qq_d find vcq at=13.52u
let d5 = max(max(di_b, dq_b), abs(iq_b - qq_b))
let e0 = max(di_c, dq_c)
let e5 = max(max(di_d, dq_d), abs(iq_d - qq_d))
echo "INFO cm_I0 $&ci0 V cm_Q0 $&cq0 V dev_initial $&d0 V dev_5us $&d5 V"
if d0 > 1e-6
  let r = d5/d0
  echo "MEAS cm_decay $&r ratio"
else
  echo "MEAS_FAIL cm_decay kick produced no CM deviation"
end
if $mode_ci <> 0
  let r2 = e5/e0
  echo "MEAS cm_decay_neg $&r2 ratio"
end
.endc
.end
