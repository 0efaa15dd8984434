* dummy_beh.spice -- behavioural twin of dummy (test block): fixed 80 uA drawn from OUT into a 5 kohm load.
* Pins: IN OUT VDD VSS.
.subckt dummy_beh IN OUT VDD VSS
Rload VDD OUT 5k
Bcs OUT VSS I = 80u*(V(IN,VSS) > 0.3 ? 1 : 0)
.ends dummy_beh
