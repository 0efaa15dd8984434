* cfilt -- DALIR current-recycling 2nd-order complex gm-C filter with the MNEG pair (transistor view).
* Paper Fig. 13.6.4 (after Lin et al., ISSCC 2013): two cascaded complex one-pole sections (cfilt_pole), centre
* +2 MHz, 1 MHz bandwidth, positive frequency = Q lagging I by 90 deg.  Bias: cfilt_bias (IREF mirror, EN, trim).
* Pins: INI_P INI_N INQ_P INQ_N   inputs (CM 0.15..0.5 V; benches use 0.30 V)
*       OUTI_P OUTI_N OUTQ_P OUTQ_N  outputs (CM ~0.26 V at tt)
*       IREF  10 uA into the pin;  EN  high = on;  FT4..FT0  5-bit trim code (see cfilt_bias)
*       VDD VSS
* Current: 4 channels x 14 uA tail + 10 uA mirror = 66 uA at trim 1.0 (code 18); IREF itself not counted.
.include cfilt_bias.spice
.include cfilt_pole.spice
.subckt cfilt INI_P INI_N INQ_P INQ_N OUTI_P OUTI_N OUTQ_P OUTQ_N IREF EN FT4 FT3 FT2 FT1 FT0 VDD VSS
XBIAS IREF EN FT4 FT3 FT2 FT1 FT0 pbias VDD VSS cfilt_bias
XP1 INI_P INI_N INQ_P INQ_N s1i_p s1i_n s1q_p s1q_n pbias VDD VSS cfilt_pole
XP2 s1i_p s1i_n s1q_p s1q_n OUTI_P OUTI_N OUTQ_P OUTQ_N pbias VDD VSS cfilt_pole
.ends cfilt
