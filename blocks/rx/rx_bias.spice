* rx_bias.spice -- bias distribution of the rx chain: ONE reference current in, four 10 uA copies out.
* Pins: IREF  reference current INTO the pin (10 uA nominal, from the bench / a bandgap)
*       EN    enable (high = on): series NMOS in the reference path, PMOS pull-up of the mirror gate when low
*       IQ    10 uA out (sourced) -> QLNA IREF      ITI  10 uA out -> I-path TIA IREF
*       ITQ   10 uA out -> Q-path TIA IREF          IFL  10 uA out -> cfilt IREF
*       VDD VSS
* Topology: IREF -> XMEN (EN switch) -> NMOS diode XMNREF; XMNCP (1:1) pulls the copy from the PMOS diode
*   XMPD; four PMOS outputs (1:1) source 10 uA into the block IREF pins (each block sinks it into its own
*   NMOS diode at 0.4-0.55 V). EN low: XMOFF pulls pmir to VDD, all outputs off.
* Sizes: NMOS 4u/2u (ng 2), PMOS 8u/2u (ng 4): long L for matching and output resistance; Vsg ~0.45 V at
*   10 uA leaves the PMOS outputs saturated down to ~0.8 V, above every block IREF node (<= 0.55 V).
* Cost: 20 uA of the chain current beyond the 40 uA that the blocks receive (reference copy + PMOS diode).
.subckt rx_bias IREF EN IQ ITI ITQ IFL VDD VSS
XMEN   IREF EN nref VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMNREF nref nref VSS VSS sg13_lv_nmos w=4u l=2u ng=2
XMNCP  pmir nref VSS VSS sg13_lv_nmos w=4u l=2u ng=2
XMPD   pmir pmir VDD VDD sg13_lv_pmos w=8u l=2u ng=4
XMOFF  pmir EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMPQ   IQ  pmir VDD VDD sg13_lv_pmos w=8u l=2u ng=4
XMPTI  ITI pmir VDD VDD sg13_lv_pmos w=8u l=2u ng=4
XMPTQ  ITQ pmir VDD VDD sg13_lv_pmos w=8u l=2u ng=4
XMPFL  IFL pmir VDD VDD sg13_lv_pmos w=8u l=2u ng=4
.ends rx_bias
