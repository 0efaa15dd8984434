* measfail_tb_tran.spice -- flow test: a .meas that cannot succeed (output never reaches 5 V) must make the
* run an ERROR naming bench, corner and log.
* BENCH: failing measurement
* VIEWS: tr
@LIBS@
@INCLUDE@
V1 in 0 PULSE(0 1 1n 1n 1n 50n 100n)
XDUT in out 0 @DUT@
.tran 0.1n 60n
.meas tran t5 WHEN v(out)=5 RISE=1
.control
run
echo "MEAS t5_s $&t5"
.endc
.end
