* measfail.spice -- flow test block: an RC low-pass (1 kohm, 1 pF), pins IN OUT VSS.
.subckt measfail IN OUT VSS
XR1 IN OUT VSS rppd w=1u l=4u
XC1 OUT VSS cap_cmim w=20u l=20u
.ends measfail
