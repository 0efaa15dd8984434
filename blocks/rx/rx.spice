* rx.spice -- DALIR receiver chain, transistor view: QLNA -> LMV (RF currents into the tails) -> 2 x TIA -> cfilt
* Pins: RFIN            RF input (external 50 ohm match: L-section blocks/qlna/qlna_fixture.spice)
*       OUTI_P OUTI_N OUTQ_P OUTQ_N  filter outputs (I, Q differential; CM ~0.24 V)
*       IREF            the ONE reference current, 10 uA INTO the pin (rx_bias makes the four block copies)
*       EN              enable (high = on) for every block
*       VTUNE B2 B1 B0  LO fine tuning voltage and 3-bit coarse code (tank)
*       TRIM2 TRIM1 TRIM0  QLNA quadrature RC trim (the QLNA has 3 bits, not 2 as the task text said)
*       FT4..FT0        filter current trim (centre frequency), 5 bits
*       LOI_P LOI_N     I-tank nodes brought out as monitor pins (LO frequency/amplitude measurement and the
*                       benches' fixed start-up kick); leave open in use
*       VDD VSS         1.2 V supply
* Blocks: qlna (its drains are the LMV tails), lmv (two tanks, IF at the PMOS sources = TIA inputs),
*   tia x2 (common gate, input ~0.68 V), rx_ifc (AC coupling to the filter CM window: the TIA output CM
*   ~1.0 V is outside cfilt's 0.15-0.5 V window), cfilt, rx_bias (one IREF -> four 10 uA copies).
* I/Q sense: the QLNA Q path leads I by 90 deg at RF, and with the LO below the wanted channel the IF keeps
*   that sense; cfilt passes Q LAGGING I (positive frequency), so the Q lines are crossed (P<->N) into the
*   filter: the wanted channel f_LO + 2 MHz lands on +2 MHz, the image f_LO - 2 MHz on -2 MHz.
* Only X lines (no ideal element). Files are included relative to this file.
.include ../tank/tank.spice
.include ../qlna/qlna.spice
.include ../lmv/lmv.spice
.include ../tia/tia.spice
.include ../cfilt/cfilt.spice
.include rx_bias.spice
.include rx_ifc.spice
.subckt rx RFIN OUTI_P OUTI_N OUTQ_P OUTQ_N IREF EN VTUNE B2 B1 B0 TRIM2 TRIM1 TRIM0 FT4 FT3 FT2 FT1 FT0
+ LOI_P LOI_N VDD VSS
XBIAS IREF EN iref_lna iref_tiai iref_tiaq iref_flt VDD VSS rx_bias
XLNA  RFIN rf_i rf_q iref_lna EN TRIM2 TRIM1 TRIM0 VDD VSS qlna
XLMV  rf_i rf_q ifi_p ifi_n ifq_p ifq_n LOI_P LOI_N EN VTUNE B2 B1 B0 VDD VSS lmv
XTIAI ifi_p ifi_n tiai_p tiai_n iref_tiai EN VDD VSS tia
XTIAQ ifq_p ifq_n tiaq_p tiaq_n iref_tiaq EN VDD VSS tia
XIFC  tiai_p tiai_n tiaq_n tiaq_p flti_p flti_n fltq_p fltq_n EN VDD VSS rx_ifc
XFLT  flti_p flti_n fltq_p fltq_n OUTI_P OUTI_N OUTQ_P OUTQ_N iref_flt EN FT4 FT3 FT2 FT1 FT0 VDD VSS cfilt
.ends rx
