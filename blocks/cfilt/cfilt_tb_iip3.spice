* cfilt_tb_iip3.spice -- in-band two-tone IIP3 of the complex filter (info metric)
* BENCH: cfilt in-band IIP3, two complex (positive-frequency) tones at 1.9 and 2.1 MHz, transient + Fourier
* VIEWS: tr beh pex
*
* Drive: each tone is a complex positive-frequency tone (I = cos, Q = sin, i.e. Q lags I by 90 deg), A per tone
*   differential on each of I and Q (A/2 per side), input CM 0.30 V.  Tones 1.9/2.1 MHz -> IM3 at 1.7/2.3 MHz, all
*   inside the -3 dB band.  Trim: the same AC search as cfilt_tb_ac (code whose centre is nearest 2.0 MHz).
* Analysis: tran 10 ns to 20 us, linearized; single-bin DFT of V(OUTI_P,OUTI_N) over the last 10 us (an integer
*   number of cycles of every tone: 1.7, 1.9, 2.1, 2.3 MHz).
* iip3_dbv = A_dBV + (fund_out_dBV - im3_out_dBV)/2, worse of the two sides (A_dBV = 20 log10(A) per tone,
*   peak differential).  The in-band definition: both the tones and the IM3 products see the passband gain.
* CI form: A = 0.5 mV.  Full form (@MODE@ = full): 2 ns step and a second run at A = 1 mV (iip3_dbv_1mv, info),
*   whose agreement with the first checks the 3:1 slope.
.title cfilt_tb_iip3
@LIBS@
@INCLUDE@
.temp @TEMP@
.option temp=@TEMP@
.param amp=0.5m
VDD   vdd  0 @VDD@
VREFS vrefs 0 @VDD@
IREF  vrefs iref 10u
VEN   en   0 @VDD@
VF4   ft4  0 0
VF3   ft3  0 0
VF2   ft2  0 0
VF1   ft1  0 0
VF0   ft0  0 0
VIP1 inip  xip  SIN(0 {amp/2} 1.9Meg 0 0 90)
VIP2 xip   0    DC 0.3 AC 0.5 SIN(0.3 {amp/2} 2.1Meg 0 0 90)
VIN1 inin  xin  SIN(0 {amp/2} 1.9Meg 0 0 270)
VIN2 xin   0    DC 0.3 AC 0.5 180 SIN(0.3 {amp/2} 2.1Meg 0 0 270)
VQP1 inqp  xqp  SIN(0 {amp/2} 1.9Meg 0 0 0)
VQP2 xqp   0    DC 0.3 AC 0.5 -90 SIN(0.3 {amp/2} 2.1Meg 0 0 0)
VQN1 inqn  xqn  SIN(0 {amp/2} 1.9Meg 0 0 180)
VQN2 xqn   0    DC 0.3 AC 0.5 90 SIN(0.3 {amp/2} 2.1Meg 0 0 180)
Xdut  inip inin inqp inqn outi_p outi_n outq_p outq_n iref en ft4 ft3 ft2 ft1 ft0 vdd 0 @DUT@
.control
@MCSEED@
set mode = @MODE@
strcmp mode_ci $mode "ci"
if $mode_ci <> 0
  let tstep = 2n
  let nrun = 2
else
  let tstep = 10n
  let nrun = 1
end
let vdd_v = @VDD@
let ppd = 100
* ---- trim search (as in cfilt_tb_ac) ----
let best_code = -1
let best_err = 1e12
let code = 0
while code < 32
  let bb4 = floor(code/16)
  let bb3 = floor((code - 16*bb4)/8)
  let bb2 = floor((code - 16*bb4 - 8*bb3)/4)
  let bb1 = floor((code - 16*bb4 - 8*bb3 - 4*bb2)/2)
  let bb0 = code - 16*bb4 - 8*bb3 - 4*bb2 - 2*bb1
  let v4 = bb4*vdd_v
  let v3 = bb3*vdd_v
  let v2 = bb2*vdd_v
  let v1 = bb1*vdd_v
  let v0 = bb0*vdd_v
  alter vf4 dc = $&v4
  alter vf3 dc = $&v3
  alter vf2 dc = $&v2
  alter vf1 dc = $&v1
  alter vf0 dc = $&v0
  ac dec $&ppd 10k 30Meg
  let h = db(v(outi_p)-v(outi_n))
  meas ac pk max h
  let l3 = pk - 3
  meas ac f1 when h=l3 rise=1
  meas ac f2 when h=l3 fall=1
  let fcc = (f1+f2)/2
  set fcs = "$&fcc"
  destroy all
  setplot const
  let fcc = $fcs
  echo "INFO trim code $&code fc $&fcc Hz"
  if abs(fcc - 2e6) < best_err
    let best_err = abs(fcc - 2e6)
    let best_code = code
  end
  let code = code + 1
end
let code = best_code
let bb4 = floor(code/16)
let bb3 = floor((code - 16*bb4)/8)
let bb2 = floor((code - 16*bb4 - 8*bb3)/4)
let bb1 = floor((code - 16*bb4 - 8*bb3 - 4*bb2)/2)
let bb0 = code - 16*bb4 - 8*bb3 - 4*bb2 - 2*bb1
let v4 = bb4*vdd_v
let v3 = bb3*vdd_v
let v2 = bb2*vdd_v
let v1 = bb1*vdd_v
let v0 = bb0*vdd_v
alter vf4 dc = $&v4
alter vf3 dc = $&v3
alter vf2 dc = $&v2
alter vf1 dc = $&v1
alter vf0 dc = $&v0
echo "INFO trim_code $&best_code"
let run = 0
while run < nrun
  if run = 0
    let a = 0.5m
  else
    let a = 1m
  end
  alterparam amp = $&a
  reset
  alter vf4 dc = $&v4
  alter vf3 dc = $&v3
  alter vf2 dc = $&v2
  alter vf1 dc = $&v1
  alter vf0 dc = $&v0
  tran $&tstep 20u 0 $&tstep
  linearize
  let vo = v(outi_p) - v(outi_n)
  let win = time ge 10u
  let nw = mean(win)
  let w17 = 2*pi*1.7e6
  let w19 = 2*pi*1.9e6
  let w21 = 2*pi*2.1e6
  let w23 = 2*pi*2.3e6
  let m17 = 2*sqrt(mean(vo*win*cos(w17*time))^2 + mean(vo*win*sin(w17*time))^2)/nw
  let m19 = 2*sqrt(mean(vo*win*cos(w19*time))^2 + mean(vo*win*sin(w19*time))^2)/nw
  let m21 = 2*sqrt(mean(vo*win*cos(w21*time))^2 + mean(vo*win*sin(w21*time))^2)/nw
  let m23 = 2*sqrt(mean(vo*win*cos(w23*time))^2 + mean(vo*win*sin(w23*time))^2)/nw
  set s_m = ( "$&m17" "$&m19" "$&m21" "$&m23" )
  set s_a = "$&a"
  destroy all
  setplot const
  let a = $s_a
  let m17 = $s_m[1]
  let m19 = $s_m[2]
  let m21 = $s_m[3]
  let m23 = $s_m[4]
  echo "INFO run $&run amplitude $&a V"
  let adb = 20*log10(a)
  let lo = adb + (20*log10(m19) - 20*log10(m17))/2
  let hi = adb + (20*log10(m21) - 20*log10(m23))/2
  let iip3 = lo
  if hi < lo
    let iip3 = hi
  end
  let gdb = 20*log10(m19/a)
  echo "INFO fund 1.9M $&m19 2.1M $&m21 im3 1.7M $&m17 2.3M $&m23 V, tone gain $&gdb dB"
  if run = 0
    echo "MEAS iip3_dbv $&iip3 dBV"
  else
    echo "MEAS iip3_dbv_1mv $&iip3 dBV"
  end
  let run = run + 1
end
.endc
.end
