* rx_tb_iip3.spice -- rx chain two-tone IIP3 with the IM3 product on the wanted IF
* BENCH: iip3_dbm: two -50 dBm tones at f_w+3 and f_w+6 MHz (f_w = f_LO + 2 MHz), 2*f1-f2 = f_w
* VIEWS: tr beh
*
* Fixture and settings as rx_tb_gain.spice (50 ohm, qlna_fixture.spice L-section; IREF 10 uA; LMV 011, VTUNE VDD/2;
*   QLNA trim 011; filter trim per corner; kick 20 uA x 1 ns at 2 ns; trapezoidal, max step = tstep).
* Run 1: free-running f_LO (40 zero crossings). Run 2: one -80 dBm tone at f_w: wanted-channel gain G_w
*   (IF at 2 MHz, V(OUTI_P,OUTI_N)). Run 3: two -50 dBm tones (port amplitude 1 mV each, EMF 2 mV) at f_w+3 and
*   f_w+6 MHz: IF tones at 5 and 8 MHz, IM3 at 2 MHz, all on the DFT grid of twin (integer periods).
* iip3_dbm = P_in + (P_in - P_im3,in)/2 with P_im3,in = P_im3,out - G_w: the IM3 product referred to the input
*   through the wanted-channel gain (the BLE intermodulation test: IM3 compared with the wanted signal).
* Info: iip3_out_dbm = P_in + (P_fund,out(5 MHz) - P_im3,out)/2, the literal "at the filter output" form of the
*   spec text, which also contains the filter's own 3 MHz rejection of the fundamental (see README).
* Powers: port amplitude a -> 10 log10(a^2/(2*50 ohm)/1 mW) dBm; output amplitudes are referred with G.
*   Window: 2, 5 and 8 MHz are all on the DFT grid when twin is a multiple of 1 us.
*   ci: LO 0.8 us, tw0 1.2 us, twin 1 us; full: LO 2 us, tw0 3 us, twin 2 us.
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
  let tlo = 2u
  let tw0 = 3u
  let twin = 2u
else
  let tstep = 20p
  let tlo = 0.8u
  let tw0 = 1.2u
  let twin = 1u
end
let tw1 = tw0 + twin
let tstop2 = tw1 + 1n
set tw0_s = "$&tw0"
set tw1_s = "$&tw1"
set twn_s = "$&twin"
set tlo_s = "$&tlo"
* ---- LO alone: frequency from 40 rising zero crossings at the end of the run
save v(loi_p) v(loi_n) i(vdd)
tran $&tstep $&tlo 0 $&tstep
let vd = v(loi_p) - v(loi_n)
let t2 = $tlo_s - 100n
meas tran lo_amp max vd from=$&t2 to=$&tlo
let t3 = $tlo_s - 40n
echo "MEAS lo_amp_v $&lo_amp V"
if lo_amp < 2m
  echo "MEAS_FAIL iip3_dbm no LO oscillation in the chain (amplitude $&lo_amp V)"
else
  meas tran ta when vd=0 rise=1 td=$&t3
  meas tran tb when vd=0 rise=41 td=$&t3
  let fosc = 40/(tb - ta)
  let fosc_mhz = fosc/1e6
  echo "MEAS fosc_mhz $&fosc_mhz MHz"
  let fw = fosc + 2e6
  set fw_s = "$&fw"
  * ---- run 2: wanted -80 dBm
  alter @v1[sin] = [ 0 63.246u $&fw ]
  save v(outi_p) v(outi_n)
  tran $&tstep $&tstop2 0 $&tstep
  let vo = v(outi_p) - v(outi_n)
  let c_w = vo*cos(2*pi*2e6*time)
  let s_w = vo*sin(2*pi*2e6*time)
  meas tran ic_w integ c_w from=$tw0_s to=$tw1_s
  meas tran is_w integ s_w from=$tw0_s to=$tw1_s
  let a_w = 2/$twn_s*sqrt(ic_w*ic_w + is_w*is_w)
  let gw_db = 20*log10(a_w/31.623u)
  echo "MEAS gain_w_db $&gw_db dB"
  set gw_s = "$&gw_db"
  * ---- run 3: two -50 dBm tones
  let f1 = $fw_s + 3e6
  let f2 = $fw_s + 6e6
  alter @v1[sin] = [ 0 2m $&f1 ]
  alter @v2[sin] = [ 0 2m $&f2 ]
  tran $&tstep $&tstop2 0 $&tstep
  let vo = v(outi_p) - v(outi_n)
  let c_f = vo*cos(2*pi*5e6*time)
  let s_f = vo*sin(2*pi*5e6*time)
  meas tran ic_f integ c_f from=$tw0_s to=$tw1_s
  meas tran is_f integ s_f from=$tw0_s to=$tw1_s
  let a_f = 2/$twn_s*sqrt(ic_f*ic_f + is_f*is_f)
  let c_m = vo*cos(2*pi*2e6*time)
  let s_m = vo*sin(2*pi*2e6*time)
  meas tran ic_m integ c_m from=$tw0_s to=$tw1_s
  meas tran is_m integ s_m from=$tw0_s to=$tw1_s
  let a_m = 2/$twn_s*sqrt(ic_m*ic_m + is_m*is_m)
  let pin = 10*log10(1e-6/100/1e-3)
  let pim_out = 10*log10(a_m*a_m/100/1e-3)
  let pf_out = 10*log10(a_f*a_f/100/1e-3)
  let pim_in = pim_out - $gw_s
  let iip3_dbm = pin + (pin - pim_in)/2
  let iip3_out_dbm = pin + (pf_out - pim_out)/2
  let g5_db = 20*log10(a_f/1m)
  echo "MEAS gain_5mhz_db $&g5_db dB"
  echo "MEAS im3_in_dbm $&pim_in dBm"
  echo "MEAS iip3_dbm $&iip3_dbm dBm"
  echo "MEAS iip3_out_dbm $&iip3_out_dbm dBm"
end
.endc
.end
