* broken_tb_dc.spice -- flow test: a bench on a broken netlist must give a clear ERROR, never a pass.
* BENCH: operating point of a broken block
* VIEWS: tr
@LIBS@
@INCLUDE@
V1 a 0 1
XDUT a 0 @DUT@
.control
op
let i1 = -i(V1)
echo "MEAS i1_a $&i1"
.endc
.end
