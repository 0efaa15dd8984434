* dummy_tb_dc.spice -- flow test bench: DC output and supply current of the dummy block.
* BENCH: operating point of the dummy block
* VIEWS: tr beh
* MC: yes
.title dummy dc bench (@CORNER@, @VIEW@, @MODE@)
@LIBS@
@INCLUDE@
.temp @TEMP@
VDD vdd 0 @VDD@
VIN in 0 0.55
XDUT in out vdd 0 @DUT@
.control
@MCSEED@
op
let vout = v(out)
let idd_ua = -i(VDD)*1e6
echo "MEAS vout_v $&vout"
echo "MEAS idd_ua $&idd_ua uA"
.endc
.end
