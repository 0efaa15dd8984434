* rx_tb_irr.spice -- rx chain image rejection at both band edges (Monte Carlo bench)
* BENCH: irr_2400_db, irr_2483_db: IF power at 2 MHz (filter I output) of the wanted tone over that of an equal image tone
* VIEWS: tr beh
* MC: yes
*
* Fixture and settings as rx_tb_gain.spice (50 ohm, qlna_fixture.spice L-section; IREF 10 uA; QLNA trim 011; filter
*   trim per corner, 12 for MC; kick 20 uA x 1 ns at 2 ns; trapezoidal, max step = tstep).
* LO settings (fixed, from the behavioural view's fit, lmv_beh: f = 2393.3 MHz + 75 MHz*(3-code) - 50 MHz/V*(VTUNE-0.6)):
*   2400 edge: code 011, VTUNE 0.45 V (beh 2400.8 MHz);  2483.5 edge: code 010, VTUNE 0.33 V (beh 2481.8 MHz).
*   The measured f_LO is printed (irr_2400_flo_mhz, irr_2483_flo_mhz): no search is made (a transistor-level
*   LO run costs ~10 min per us, see README).
* Per edge: run 1 LO alone (f_LO from 40 zero crossings); run 2 wanted tone f_LO + 2 MHz; run 3 image tone
*   f_LO - 2 MHz, both -80 dBm; the 2 MHz IF amplitude of V(OUTI_P,OUTI_N) by a DFT over an integer number of
*   IF periods after tw0 of settling (filter envelope ~t*exp(-t/0.22 us): < -40 dB at 1.5 us).
*   irr_db = 20 log10(A_wanted / A_image).
*   ci: LO 0.6 us, tw0 1.5 us, twin 0.5 us; full: LO 1.5 us, tw0 3 us, twin 2 us.
@LIBS@
.include @ROOT@/blocks/qlna/qlna_fixture.spice
@INCLUDE@
.temp @TEMP@
.option temp=@TEMP@
.option method=trap
VDD vdd 0 @VDD@
IREF 0 iref 10u
VTUNE vtune 0 {@VDD@/2}
VB2 b2 0 0
VB1 b1 0 @VDD@
VB0 b0 0 @VDD@
VT2 trim2 0 0
VT1 trim1 0 @VDD@
VT0 trim0 0 @VDD@
VF4 ft4 0 0
VF3 ft3 0 0
VF2 ft2 0 0
VF1 ft1 0 0
VF0 ft0 0 0
* fixed start-up kick: 20 uA for 1 ns into the I tank, 1 ns after the EN edge
Ikick loi_p loi_n pwl(0 0 2n 0 2.1n 20u 3n 20u 3.1n 0)
* source (two generators in series: EMF), 50 ohm, DC block, series-L match (qlna_tb_iq.spice fixture)
V1 src1 0 dc 0 sin(0 0 2.4e9)
V2 src src1 dc 0 sin(0 0 2.4e9)
RSRC src port 50
Xmatch port rfin match_fixture
XDUT rfin outi_p outi_n outq_p outq_n iref en vtune b2 b1 b0 trim2 trim1 trim0 ft4 ft3 ft2 ft1 ft0 loi_p loi_n vdd 0 @DUT@
VEN en 0 @VDD@
.control
@MCSEED@
set mode = @MODE@
set vdd = @VDD@
set corner = @CORNER@
* ---- filter trim code per corner (cfilt/README.md, found by the cfilt ac bench); 12 for tt and MC
set ftc = 12
strcmp c1 $corner ss_hot
if $c1 eq 0
  set ftc = 30
end
strcmp c1 $corner ff_cold
if $c1 eq 0
  set ftc = 1
end
strcmp c1 $corner ss_cold
if $c1 eq 0
  set ftc = 9
end
strcmp c1 $corner ff_hot
if $c1 eq 0
  set ftc = 15
end
strcmp c1 $corner sf_hot
if $c1 eq 0
  set ftc = 22
end
strcmp c1 $corner sf_cold
if $c1 eq 0
  set ftc = 4
end
strcmp c1 $corner fs_hot
if $c1 eq 0
  set ftc = 22
end
let cc = $ftc
let f4 = floor(cc/16)
let f3 = floor((cc-16*f4)/8)
let f2 = floor((cc-16*f4-8*f3)/4)
let f1 = floor((cc-16*f4-8*f3-4*f2)/2)
let f0 = cc-16*f4-8*f3-4*f2-2*f1
let v4 = f4*$vdd
let v3 = f3*$vdd
let v2 = f2*$vdd
let v1 = f1*$vdd
let v0 = f0*$vdd
alter vf4 dc = $&v4
alter vf3 dc = $&v3
alter vf2 dc = $&v2
alter vf1 dc = $&v1
alter vf0 dc = $&v0
echo "INFO filter trim code $ftc"
strcmp isfull $mode full
if $isfull eq 0
  let tstep = 10p
  let tlo = 1.5u
  let tw0 = 3u
  let twin = 2u
else
  let tstep = 20p
  let tlo = 0.6u
  let tw0 = 1.5u
  let twin = 0.5u
end
let tw1 = tw0 + twin
let tstop2 = tw1 + 1n
set tw0_s = "$&tw0"
set tw1_s = "$&tw1"
set twn_s = "$&twin"
set tstep_s = "$&tstep"
set tlo_s = "$&tlo"
set tstop2_s = "$&tstop2"
* ================= edge 2400
alter vb2 dc = 0
alter vb1 dc = @VDD@
alter vb0 dc = @VDD@
alter vtune dc = 0.45
alter @v1[sin] = [ 0 0 2.4e9 ]
* ---- LO alone: frequency from 40 rising zero crossings at the end of the run
save v(loi_p) v(loi_n) i(vdd)
tran $tstep_s $tlo_s 0 $tstep_s
let vd = v(loi_p) - v(loi_n)
let t2 = $tlo_s - 100n
meas tran lo_amp max vd from=$&t2 to=$tlo_s
let t3 = $tlo_s - 40n
if lo_amp < 2m
  echo "MEAS_FAIL irr_2400_db no LO oscillation in the chain (amplitude $&lo_amp V)"
else
  meas tran ta when vd=0 rise=1 td=$&t3
  meas tran tb when vd=0 rise=41 td=$&t3
  let fosc = 40/(tb - ta)
  let fm = fosc/1e6
  echo "MEAS irr_2400_flo_mhz $&fm MHz"
  let fw = fosc + 2e6
  let fi = fosc - 2e6
  set fw_s = "$&fw"
  set fi_s = "$&fi"
  alter @v1[sin] = [ 0 63.246u $fw_s ]
  save v(outi_p) v(outi_n)
  tran $tstep_s $tstop2_s 0 $tstep_s
  let vo = v(outi_p) - v(outi_n)
  let c_w = vo*cos(2*pi*2e6*time)
  let s_w = vo*sin(2*pi*2e6*time)
  meas tran ic_w integ c_w from=$tw0_s to=$tw1_s
  meas tran is_w integ s_w from=$tw0_s to=$tw1_s
  let a_w = 2/$twn_s*sqrt(ic_w*ic_w + is_w*is_w)
  set aw_s = "$&a_w"
  alter @v1[sin] = [ 0 63.246u $fi_s ]
  tran $tstep_s $tstop2_s 0 $tstep_s
  let vo = v(outi_p) - v(outi_n)
  let c_i = vo*cos(2*pi*2e6*time)
  let s_i = vo*sin(2*pi*2e6*time)
  meas tran ic_i integ c_i from=$tw0_s to=$tw1_s
  meas tran is_i integ s_i from=$tw0_s to=$tw1_s
  let a_i = 2/$twn_s*sqrt(ic_i*ic_i + is_i*is_i)
  let irr = 20*log10($aw_s / a_i)
  let gw = 20*log10($aw_s / 31.623u)
  echo "MEAS irr_2400_gain_db $&gw dB"
  echo "MEAS irr_2400_db $&irr dB"
end
* ================= edge 2483
alter vb2 dc = 0
alter vb1 dc = @VDD@
alter vb0 dc = 0
alter vtune dc = 0.33
alter @v1[sin] = [ 0 0 2.4e9 ]
* ---- LO alone: frequency from 40 rising zero crossings at the end of the run
save v(loi_p) v(loi_n) i(vdd)
tran $tstep_s $tlo_s 0 $tstep_s
let vd = v(loi_p) - v(loi_n)
let t2 = $tlo_s - 100n
meas tran lo_amp max vd from=$&t2 to=$tlo_s
let t3 = $tlo_s - 40n
if lo_amp < 2m
  echo "MEAS_FAIL irr_2483_db no LO oscillation in the chain (amplitude $&lo_amp V)"
else
  meas tran ta when vd=0 rise=1 td=$&t3
  meas tran tb when vd=0 rise=41 td=$&t3
  let fosc = 40/(tb - ta)
  let fm = fosc/1e6
  echo "MEAS irr_2483_flo_mhz $&fm MHz"
  let fw = fosc + 2e6
  let fi = fosc - 2e6
  set fw_s = "$&fw"
  set fi_s = "$&fi"
  alter @v1[sin] = [ 0 63.246u $fw_s ]
  save v(outi_p) v(outi_n)
  tran $tstep_s $tstop2_s 0 $tstep_s
  let vo = v(outi_p) - v(outi_n)
  let c_w = vo*cos(2*pi*2e6*time)
  let s_w = vo*sin(2*pi*2e6*time)
  meas tran ic_w integ c_w from=$tw0_s to=$tw1_s
  meas tran is_w integ s_w from=$tw0_s to=$tw1_s
  let a_w = 2/$twn_s*sqrt(ic_w*ic_w + is_w*is_w)
  set aw_s = "$&a_w"
  alter @v1[sin] = [ 0 63.246u $fi_s ]
  tran $tstep_s $tstop2_s 0 $tstep_s
  let vo = v(outi_p) - v(outi_n)
  let c_i = vo*cos(2*pi*2e6*time)
  let s_i = vo*sin(2*pi*2e6*time)
  meas tran ic_i integ c_i from=$tw0_s to=$tw1_s
  meas tran is_i integ s_i from=$tw0_s to=$tw1_s
  let a_i = 2/$twn_s*sqrt(ic_i*ic_i + is_i*is_i)
  let irr = 20*log10($aw_s / a_i)
  let gw = 20*log10($aw_s / 31.623u)
  echo "MEAS irr_2483_gain_db $&gw dB"
  echo "MEAS irr_2483_db $&irr dB"
end
.endc
.end
