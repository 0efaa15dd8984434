* nfval_stack_method.spice -- known-answer check of the processing used by rx_tb_stacknf.spice
* Not a bench template (no placeholders): run by tests/flow.test (stacknf-method) or by hand,
*   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . ; ngspice -b nfval_stack_method.spice
* Circuit: source EMF = trnoise of a 50 ohm resistor (NT 20 ps, as the stack bench) plus two tones of 63.2 uV
*   at f_LO + 1 MHz and f_LO + 14 MHz; an ideal multiplier by 2 cos(2 pi f_LO t) (B-source). Known answer:
*   the tone gain is exactly 1; the IF noise is the source PSD at f_LO - f_IF plus at f_LO + f_IF, so
*   NF_ssb = 10 log10(2 S(f_LO) / S(IF)) = 3.01 dB for a flat source, minus the trnoise roll-off at f_LO, which
*   the deck reads from the source's own spectrum (nf_expect_db).
* Processing (identical to rx_tb_stacknf.spice): 2^n points at 20 ps, Hann window, tone power +-6 bins against a
*   1 mV reference sine, noise = mean |FFT|^2 over 2.6..12.4 MHz scaled by the source noise EMF over the same
*   bins. Record: 2^20 points here (cheap), 2^17 in the stack bench.
* Measured (ngspice 45, 7 runs, 2026-12-16): tone gain 0.986-1.013; NF 1.56-3.87 dB, mean 2.91 dB (sigma 0.72 dB
*   per run, 0.27 dB on the mean) against 3.01 dB theory: unbiased within the scatter. With the analytic scale
*   (Hann noise bandwidth 1.5 bins, 4kT*50) instead of the source's own spectrum: mean 2.84 dB; the source's
*   measured scale averaged 1.485 bins (1.5 expected). trnoise did not repeat with `setseed` here: every run
*   differs. Per-run scatter scales as 1/sqrt(bins): the stack bench's 2^17-point record (1/8 of the bins)
*   carries ~+-2 dB one sigma -- read its NF with that.
.title nfval_stack_method
.param kt=4.1419e-21 rs=50 nt=20p flo=2.4e9
.param na={sqrt(4*kt*rs/(2*nt))}
Vn   s1 0 dc 0 trnoise({na} {nt} 0 0)
V1   s2 s1 dc 0 sin(0 63.2u {flo+1e6})
V2   sig s2 dc 0 sin(0 63.2u {flo+14e6})
Rin  sig 0 1e9
Bmix ifo 0 V='v(sig)*2*cos(2*pi*flo*time)'
Rl   ifo 0 1e9
.options method=trap
.control
let npts = 2^20
let tstep = 20p
let tstop = (npts-1)*tstep
save v(ifo) v(s1)
tran $&tstep $&tstop 0 $&tstep
let vo = v(ifo)
let vsn = v(s1)
linearize vo vsn
let refs = 1m*sin(2*pi*7.3e6*time)
set specwindow = hanning
fft vo vsn refs
let df = frequency[1] - frequency[0]
let mo = mag(vo)^2
let ms = mag(vsn)^2
let mr = mag(refs)^2
let ka = floor(1e6/df + 0.5)
let kb14 = floor(14e6/df + 0.5)
let kr = floor(7.3e6/df + 0.5)
let pa = 0
let pb = 0
let pr = 0
let j = -6
while j <= 6
  let pa = pa + mo[ka + j]
  let pb = pb + mo[kb14 + j]
  let pr = pr + mr[kr + j]
  let j = j + 1
end
let band0 = (frequency ge 2.6e6) * (frequency le 12.4e6)
let nbin = mean(mo*band0)*length(band0)/(mean(band0)*length(band0))
let pa = max(pa - 13*nbin, 0)
let pb = max(pb - 13*nbin, 0)
let ga = 1m*sqrt(pa/pr)/63.2u
let gb = 1m*sqrt(pb/pr)/63.2u
let g2 = (ga*ga + gb*gb)/2
let band = (frequency ge 2.6e6) * (frequency le 12.4e6)
let nb = mean(band)*length(band)
let so = mean(mo*band)*length(band)/nb
let ss = mean(ms*band)*length(band)/nb
let nf_db = 10*log10(so/ss/g2)
* expected: source PSD around f_LO (f_LO +- 2.6..12.4 MHz) against the IF band, times 2
let rfb = ((frequency ge 2.3876e9) * (frequency le 2.3974e9)) + ((frequency ge 2.4026e9) * (frequency le 2.4124e9))
let srf = mean(ms*rfb)/mean(rfb)
let nf_expect_db = 10*log10(2*srf/ss)
echo "MEAS nfval_gain1 $&ga (1 expected)"
echo "MEAS nfval_gain14 $&gb (1 expected)"
echo "MEAS nfval_bins $&nb"
echo "MEAS nfval_nf_db $&nf_db"
echo "MEAS nfval_nf_expect_db $&nf_expect_db"
.endc
.end
