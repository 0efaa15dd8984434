* cfilt_bias -- bias and trim of the DALIR complex filter (transistor view).
* Pins: IREF  reference current INTO the pin (10 uA nominal)
*       EN    enable (high = on): series NMOS in the IREF path + PMOS pull-up of PBIAS when low
*       FT4 FT3 FT2 FT1 FT0  5-bit current trim (code 0..31): I(PBIAS diode) = IREF*(14 + code)/32
*             = 0.44 .. 1.41 x IREF in steps of IREF/32; code 18 = 1.0.  All filter currents scale with it, so fc
*             and BW scale together (gm/I ratios fixed by geometry): the trim corrects gm/C over PVT. The range
*             (3.2:1) covers the measured need (ss_hot code ~28, ff_cold code ~1); the LSB is <= 7 % of the
*             current, so the centre is set within about +-3.5 %.
*       PBIAS PMOS mirror gate (unit 1u/4u PMOS = 1 uA at trim 1.0)
*       VDD VSS
* Sizes: NMOS unit 2u/2u (= IREF/32 at the reference); diode 32 units, segments 14 (always) + 1/2/4/8/16
*   (switched by FT0..FT4 through 0.13 um NMOS switches); PMOS diode 10 units (1u/4u each).
.subckt cfilt_bias IREF EN FT4 FT3 FT2 FT1 FT0 PBIAS VDD VSS
XMEN   IREF EN nbias VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMNREF nbias nbias VSS VSS sg13_lv_nmos w=64u l=2u ng=32
XMNB   PBIAS nbias VSS VSS sg13_lv_nmos w=28u l=2u ng=14
XMNT0  seg0 nbias VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XMNT1  seg1 nbias VSS VSS sg13_lv_nmos w=4u l=2u ng=2
XMNT2  seg2 nbias VSS VSS sg13_lv_nmos w=8u l=2u ng=4
XMNT3  seg3 nbias VSS VSS sg13_lv_nmos w=16u l=2u ng=8
XMNT4  seg4 nbias VSS VSS sg13_lv_nmos w=32u l=2u ng=16
XMS0   PBIAS FT0 seg0 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMS1   PBIAS FT1 seg1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMS2   PBIAS FT2 seg2 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMS3   PBIAS FT3 seg3 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMS4   PBIAS FT4 seg4 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMPD   PBIAS PBIAS VDD VDD sg13_lv_pmos w=10u l=4u ng=10
XMOFF  PBIAS EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends cfilt_bias
