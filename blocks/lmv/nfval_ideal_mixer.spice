* nfval_ideal_mixer.spice -- validation of the transient-noise NF method on an ideal commutating mixer
* Not a bench template (no placeholders, not run by the flow): run by hand from a scratch folder,
*   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . ; ngspice -b <this file>
* Circuit: source EMF = trnoise of a 50 ohm resistor (resistors are noiseless in .tran) -> ideal commutator
*   (B-source: v_if = v_src * sgn(sin(2 pi f_lo t)), input taken open-circuit so the source PSD is 4kTR).
* Method (the one used for the chain): (1) noise run, exactly 2^19 points at 5 ps (linearize), fft with
*   specwindow=none, PSD = mag^2/(2 df), averaged over 0.2..100 MHz (262 bins, +-6 % one sigma: the folded noise is white there; 3 bins at 2 MHz
*   alone scatter by +-2.5 dB); (2) tone run at f_lo + 5*df (1.907 MHz, exactly on a bin: no scalloping),
*   conversion gain G from that bin; (3) NF_ssb = PSD_out / (G^2 * 4kTR).
* Theory: a white source through a +-1 commutator keeps its PSD (sq^2 = 1): NF_ssb = pi^2/4 = 3.92 dB for a
*   flat source; the trnoise spectrum rolls off (NT = 5 ps here), which lowers the folded harmonic bands.
.title nfval_ideal_mixer
.param kt=4.1419e-21 rs=50 nt=5p flo=2.4e9
.param na={sqrt(4*kt*rs/(2*nt))}
Vn   src 0 dc 0 trnoise({na} {nt} 0 0)
Vsig sig src dc 0 sin(0 0 2.4019073486e9)
Rin  sig 0 1e9
Bmix ifo 0 V='v(sig)*sgn(sin(2*pi*flo*time))'
Rl   ifo 0 1e9
.options method=trap
.control
set specwindow = none
let npts = 2^19
let tstep = 5p
let tstop = (npts-1)*tstep
* ---- noise run
tran $&tstep $&tstop 0 $&tstep
linearize v(ifo) v(src)
fft v(ifo) v(src)
let df = frequency[1]-frequency[0]
let psd_o = mag(v(ifo))^2/(2*df)
let psd_s = mag(v(src))^2/(2*df)
let band = (frequency ge 0.2e6) * (frequency le 100e6)
let nb = mean(band)*length(band)
let pso = mean(psd_o*band)*length(band)/nb
let rfb = (frequency ge 2.3e9) * (frequency le 2.5e9)
let pss = mean(psd_s*rfb)/mean(rfb)
let s_th = 4*4.1419e-21*50
echo "INFO if-band bins $&nb, df $&df Hz"
let rr = pss/s_th
echo "INFO source PSD near f_LO / 4kTR = $&rr"
set pso_s = "$&pso"
set pss_s = "$&pss"
* ---- tone run (no noise), 1 mV at f_lo + 2 MHz
alter @vn[trnoise] = [ 0 5p 0 0 ]
alter @vsig[sin] = [ 0 1m 2.4019073486e9 ]
tran $&tstep $&tstop 0 $&tstep
linearize v(ifo)
fft v(ifo)
let df2 = frequency[1]-frequency[0]
let k2 = 5
let mx = mag(v(ifo))
let a_if = mx[k2]
let g = a_if/1m
let nf_db = 10*log10($pso_s/(g*g*4*4.1419e-21*50))
let nf_src_db = 10*log10($pso_s/(g*g*$pss_s))
echo "MEAS nfval_gain $&g (ideal 2/pi = 0.6366)"
echo "MEAS nfval_nf_db $&nf_db dB (vs 4kTR; flat-source theory 3.92 dB)"
echo "MEAS nfval_nf_rf_db $&nf_src_db dB (vs the measured source PSD at f_LO)"
.endc
.end
