* qlna_fixture.spice -- the stated OFF-CHIP input match of the receiver (bench fixture, ideal parts)
* Pins: PORT (50 ohm reference plane, after the source resistor)  RFIN (chip pad = QLNA/rx RFIN)
* Sizes: 100 pF DC block (-j0.65 ohm at 2.44 GHz), series L 4.9 nH + shunt C 0.31 pF at the pad:
*   an L-section that maps the QLNA input (~gate capacitance + RC network) to 50 ohm; one fixed
*   fixture for every corner and code, chosen for the worst |S11| over the ci corners (~-18.5 dB, QLNA bench).
* Parameter cblk (default 100 pF): the wake-up bench uses 10 pF (a SAW filter is DC-open; with 100 pF the
*   RFIN bias re-charge through the QLNA's ~10 kohm shows up as IF wake-up time, see blocks/rx/README.md).
* Ideal L and C are allowed here only: this is the board/package match outside the chip (issue 3: "a
* matching network outside the chip ... lives only in the bench as a stated fixture"). Used by the
* qlna and rx benches so both see the same match.
.subckt match_fixture PORT RFIN cblk=100p
CBLK PORT rf_l {cblk}
LMATCH rf_l RFIN 4.9n
CSH RFIN 0 0.31p
.ends match_fixture
