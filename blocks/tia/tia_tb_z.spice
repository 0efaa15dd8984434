* tia_tb_z.spice -- TIA input impedances (differential and common mode) and transimpedance
* BENCH: TIA differential Zin at 2 MHz, common-mode Zin phase at 2440 MHz (Rx active inductor), transimpedance at 2 MHz, output noise
* VIEWS: tr beh
*
* Fixture (ideal, bench only): each input sinks the LMV's DC current (0.12 mA per side = half the QLNA
*   path current, ideal current sinks to VSS), IREF = 10 uA from VDD, EN = VDD, outputs unloaded.
* zin_diff_ohm : |V(IN_P)-V(IN_N)| for a 1 A AC current into IN_P and out of IN_N, at 2 MHz.
* zt_kohm      : |V(OUT_P)-V(OUT_N)| for the same drive, at 2 MHz, in kohm.
* zcm_phase_deg: phase of V(IN_P) for 1 A AC into IN_P and 1 A into IN_N (common mode), at 2440 MHz.
* Info: zcm_ohm (|Zcm| per side at 2440 MHz), onoise_nv (diff output noise density at 2 MHz, nV/rtHz, tr
*   view: .noise), inoise_pa (input-referred current noise, pA/rtHz), idd_ma (VDD current).
* Full form (@MODE@ = full) adds a 1 kHz..10 GHz sweep of both impedances (printed min/max info rows).
.title tia_tb_z
@LIBS@
@INCLUDE@
.temp @TEMP@
.option temp=@TEMP@
.param vddv=@VDD@ ibias=0.12m
VDD   vdd  0 {vddv}
VEN   en   0 {vddv}
IREF  vdd  iref 10u
Idcp  in_p 0 {ibias}
Idcn  in_n 0 {ibias}
Iacd  in_n in_p dc 0 ac 1
Icmp  0 in_p dc 0 ac 0
Icmn  0 in_n dc 0 ac 0
Xdut in_p in_n out_p out_n iref en vdd 0 @DUT@
.control
@MCSEED@
set mode = @MODE@
set view = @VIEW@
op
let idd_ma = -i(vdd)*1e3
let vin_dc = v(in_p)
let vout_dc = v(out_p)
echo "MEAS idd_ma $&idd_ma mA"
echo "MEAS vin_dc_v $&vin_dc V"
echo "MEAS vout_dc_v $&vout_dc V"
* differential drive
ac lin 1 2e6 2e6
let zd = mag(v(in_p) - v(in_n))
let zt = mag(v(out_p) - v(out_n))/1e3
let zd0 = zd
let zt0 = zt
echo "MEAS zin_diff_ohm $&zd0 ohm"
echo "MEAS zt_kohm $&zt0 kohm"
* common-mode drive
alter @iacd[acmag] = 0
alter @icmp[acmag] = 1
alter @icmn[acmag] = 1
ac lin 1 2.44e9 2.44e9
let zc = v(in_p)
let zcph = 180/pi*cph(zc)
let zcm = mag(zc)
let zcph0 = zcph
let zcm0 = zcm
echo "MEAS zcm_phase_deg $&zcph0 deg"
echo "MEAS zcm_ohm $&zcm0 ohm"
strcmp mcmp $mode "full"
if $mcmp = 0
  ac dec 20 1e3 1e10
  let zcf = mag(v(in_p))
  let zcmax = vecmax(zcf)
  echo "MEAS zcm_max_ohm $&zcmax ohm"
  alter @iacd[acmag] = 1
  alter @icmp[acmag] = 0
  alter @icmn[acmag] = 0
  ac dec 20 1e3 1e10
  let zdf = mag(v(in_p)-v(in_n))
  let zdmax = vecmax(zdf)
  echo "MEAS zin_diff_max_ohm $&zdmax ohm"
end
strcmp vcmp $view "tr"
if $vcmp = 0
  alter @iacd[acmag] = 1
  alter @icmp[acmag] = 0
  alter @icmn[acmag] = 0
  noise v(out_p,out_n) iacd lin 1 2e6 2e6
  let onv = onoise_spectrum*1e9
  let inp = inoise_spectrum*1e12
  echo "MEAS onoise_nv $&onv nV/rtHz"
  echo "MEAS inoise_pa $&inp pA/rtHz"
end
.endc
.end
