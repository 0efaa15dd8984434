* cfilt_tb_ac.spice -- complex band-pass response, image rejection, blocker rejection, current, noise, trim
* BENCH: cfilt complex response (fc, BW, gain, IRR, +-3/+-6 MHz rejection), supply current, output/input noise, trim code per corner
* VIEWS: tr beh pex
* MC: yes
*
* Drive: I and Q differential, 0.5 V AC per side (1 V differential), DC input CM 0.30 V (the filter's own output
*   CM, so a cascade sees the same level). Positive frequency = Q lagging I by 90 deg (I=cos, Q=sin):
*   run "pos" has Q at -90 deg, run "neg" has Q at +90 deg; the output read is the I path V(OUTI_P,OUTI_N).
* Trim: each code 0..31 (FT4..FT0) is swept; the code whose pos-run centre is nearest 2.0 MHz is kept
*   (MEAS trim_code) and every figure below is measured at that code.
* fc_mhz  = midpoint of the two -3 dB points of the pos response;  bw_mhz = their difference.
* gain_db = |V(OUTI)|/|V(INI)| differential at fc (pos run);  irr_db = pos(fc) - neg(fc) in dB.
* rej_3mhz_db = worse of  gain(fc) - pos(fc+3M)  and  gain(fc) - neg(|fc-3M|)  (fc-3M is a negative frequency);
*   rej_6mhz_db likewise with 6 MHz.
* idd_ma = DC current from VDD (the ideal IREF source is fed from a separate node and is not counted).
* Noise (info): out_noise_nv = output noise density V(OUTI_P,OUTI_N) at fc in nV/rtHz;
*   in_noise_nv = that over the pos gain at fc (input-referred, complex drive).
* Full form (@MODE@ = full): 400 points/decade instead of 100.
.title cfilt_tb_ac
@LIBS@
@INCLUDE@
.temp @TEMP@
.option temp=@TEMP@
.param vddv=@VDD@
VDD   vdd  0 @VDD@
VREFS vrefs 0 @VDD@
IREF  vrefs iref 10u
VEN   en   0 @VDD@
VF4   ft4  0 0
VF3   ft3  0 0
VF2   ft2  0 0
VF1   ft1  0 0
VF0   ft0  0 0
VIP   inip 0 dc 0.3 ac 0.5
VIN   inin 0 dc 0.3 ac 0.5 180
VQP   inqp 0 dc 0.3 ac 0.5 -90
VQN   inqn 0 dc 0.3 ac 0.5 90
Xdut  inip inin inqp inqn outi_p outi_n outq_p outq_n iref en ft4 ft3 ft2 ft1 ft0 vdd 0 @DUT@
.control
@MCSEED@
set mode = @MODE@
strcmp mode_ci $mode "ci"
let vdd_v = @VDD@
if $mode_ci <> 0
  let ppd = 400
else
  let ppd = 100
end
* ---- trim search ----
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
* ---- supply current ----
op
let idd = -i(vdd)*1e3
set idds = "$&idd"
* ---- positive-frequency run ----
ac dec $&ppd 10k 30Meg
let h = db(v(outi_p)-v(outi_n))
meas ac pk max h
let l3 = pk - 3
meas ac f1 when h=l3 rise=1
meas ac f2 when h=l3 fall=1
let fc = (f1+f2)/2
let fp3 = fc + 3e6
let fp6 = fc + 6e6
let fn3 = abs(fc - 3e6)
let fn6 = abs(fc - 6e6)
meas ac gfc find h at=$&fc
meas ac gp3 find h at=$&fp3
meas ac gp6 find h at=$&fp6
set s_fc = "$&fc"
set s_bw = "$&f2"
set s_f1 = "$&f1"
set s_gfc = "$&gfc"
set s_gp3 = "$&gp3"
set s_gp6 = "$&gp6"
set s_fn3 = "$&fn3"
set s_fn6 = "$&fn6"
* ---- negative-frequency run ----
alter @vqp[acphase] = 90
alter @vqn[acphase] = -90
ac dec $&ppd 10k 30Meg
let h = db(v(outi_p)-v(outi_n))
meas ac gnfc find h at=$s_fc
meas ac gn3 find h at=$s_fn3
meas ac gn6 find h at=$s_fn6
set s_gnfc = "$&gnfc"
set s_gn3 = "$&gn3"
set s_gn6 = "$&gn6"
alter @vqp[acphase] = -90
alter @vqn[acphase] = 90
* ---- noise at fc ----
noise v(outi_p,outi_n) vip lin 1 $s_fc $s_fc
let onz = mean(onoise_spectrum)
set s_onz = "$&onz"
setplot const
let fc = $s_fc
let f1 = $s_f1
let f2 = $s_bw
let gfc = $s_gfc
let fc_mhz = fc/1e6
let bw_mhz = (f2-f1)/1e6
let irr = gfc - $s_gnfc
let r3p = gfc - $s_gp3
let r3n = gfc - $s_gn3
let r6p = gfc - $s_gp6
let r6n = gfc - $s_gn6
let rej3 = r3p
if r3n < rej3
  let rej3 = r3n
end
let rej6 = r6p
if r6n < rej6
  let rej6 = r6n
end
let onv = $s_onz*1e9
let inv = onv/(10^(gfc/20))
let idd = $idds
echo "INFO rej +3M $&r3p -3M $&r3n +6M $&r6p -6M $&r6n dB"
echo "MEAS trim_code $&best_code"
echo "MEAS fc_mhz $&fc_mhz MHz"
echo "MEAS bw_mhz $&bw_mhz MHz"
echo "MEAS gain_db $&gfc dB"
echo "MEAS irr_db $&irr dB"
echo "MEAS rej_3mhz_db $&rej3 dB"
echo "MEAS rej_6mhz_db $&rej6 dB"
echo "MEAS idd_ma $&idd mA"
echo "MEAS out_noise_nv $&onv nV/rtHz"
echo "MEAS in_noise_nv $&inv nV/rtHz"
.endc
.end
