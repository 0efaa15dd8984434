# spiral_params.tcl -- drawn geometry of the tank spiral: the ONE place these numbers are written.
# Read by layout/spiral.tcl (draws it), spiral_model.tcl (lumped model) and check_geometry.tcl (holds the
# drawn GDS to the model). Units: um. Symmetric differential square spiral on TopMetal2, crossings with a
# TopMetal1 underpass, over a Metal1 patterned ground shield.
# Why (v2): the LMV cell has 0.24 mA per path and needs Rp ~2 kohm. n=4, w=12, s=2.5, dout=380 gives 10.4 nH
# (modified Wheeler; L_eff 12.6 nH with its C at 2.44 GHz). Without the shield the substrate loss (assumed
# 50 ohm cm) held Q at 9.3 (w=11: L_eff 11.8 nH, spiral Rp ~1.7 kohm); the shield moves the coil's C onto
# grounded Metal1 strips and gives Q 12.5 (Rp ~2.4 kohm) in the model. dout 380 keeps the IND marker (and
# the nofill layers Magic writes with it) inside the kit's 400 x 400 um GatPoly:nofill limit (GFil.i; a
# 400 um coil failed it). s=2.5 um > TM2.b 2.0 um (TM2.bR 5 um does not apply inside the IND marker).
# Shield: Metal1 strips sh_w 1.2 um at sh_p 3.0 um pitch (smallest gap sh_p/2 - sh_w = 0.3 um >= M1.e 0.22).
set spiral_params [dict create \
    turns   4    \
    width   12.0 \
    space   2.5  \
    dout    380.0 \
    lead    12.0 \
    margin  6.0  \
    shield  1    \
    sh_w    1.2  \
    sh_p    3.0  \
]
# turns  : number of turns (rings), integer >= 2
# width  : TopMetal2 line width
# space  : edge-to-edge spacing between turns
# dout   : outer dimension of the coil (outer edge to outer edge, leads excluded)
# lead   : length of the two port leads below the coil (they end on the IND marker edge)
# margin : IND marker margin around the coil on the three other sides
# shield : 1 = draw the Metal1 patterned ground shield (labelled VSS), 0 = none
# sh_w, sh_p : shield strip width and pitch
