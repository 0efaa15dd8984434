* broken.spice -- flow test block with a deliberate netlist error (unknown device model), pins A B.
.subckt broken A B
XR1 A B VSS no_such_resistor_model w=1u l=1u
.ends broken
