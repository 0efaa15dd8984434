* tank_bit.spice -- one bit of the binary-weighted switched cap_cmim bank (differential, series switch)
* Pins: A, B (the two tank nodes LO_P/LO_N), EN (bit, logic 0 / VDD; 1 = cap in = lower f), VSS.
* Parameters: cw (MIM side in um: C ~ 1.5 fF/um^2 * cw^2 per side, cw^2*0.75 fF differential),
*   sm (number of switch cells, each sg13_lv_nmos w=4u l=0.13u ng=2, rfmode=1 = the kit's RF description).
* Circuit: A -[cap_cmim]- bit_a -[NMOS switch]- bit_b -[cap_cmim]- B. The series switch sits at the
*   differential virtual ground, so one Ron per bit; two rppd 0.5x100 um (~50 kohm) hold bit_a/bit_b at VSS
*   (switch source/drain at 0 V, Vgs = VDD when on). v3: resistors instead of the switched 1 um NMOS
*   pull-downs, so the bit gives the LO common mode no low-impedance path to VSS (LMV conversion gain). Off: MIM in series with the switch's junction/overlap C.
*   Switch cells scale with the MIM area (equal Ron*C per bit): v2 uses about one cell per 10 um^2 of MIM
*   per side (bit on: Q 52-61 at 2.44 GHz, tt; see tank.spice).
.subckt tank_bit A B EN VSS cw=10 sm=4
XCa  A     bit_a cap_cmim w={cw*1u} l={cw*1u}
XCb  B     bit_b cap_cmim w={cw*1u} l={cw*1u}
XMs  bit_a EN bit_b VSS sg13_lv_nmos w=4u l=0.13u ng=2 m={sm} rfmode=1
XRpa bit_a VSS VSS rppd w=0.5u l=100u
XRpb bit_b VSS VSS rppd w=0.5u l=100u
.ends tank_bit
