# spiral_params.tcl -- drawn geometry of the tank spiral: the ONE place these numbers are written.
# Read by layout/spiral.tcl (draws it), spiral_model.tcl (lumped model) and check_geometry.tcl (holds the
# drawn GDS to the model). Units: um. Symmetric differential square spiral on TopMetal2, crossings with a
# TopMetal1 underpass. Why: n=3, w=12, s=3, dout=300 gives ~4.7 nH differential (modified Wheeler) with
# Q ~10 at 2.44 GHz; w=12 um keeps R low without the ~0.4 mm^2 a Q-15 coil would need (shared notes);
# s=3 um > TM2.b 2.0 um (TM2.bR 5 um does not apply inside the IND marker).
set spiral_params [dict create \
    turns   3    \
    width   12.0 \
    space   3.0  \
    dout    300.0 \
    lead    12.0 \
    margin  6.0  \
]
# turns  : number of turns (rings), integer >= 2
# width  : TopMetal2 line width
# space  : edge-to-edge spacing between turns
# dout   : outer dimension of the coil (outer edge to outer edge, leads excluded)
# lead   : length of the two port leads below the coil (they end on the IND marker edge)
# margin : IND marker margin around the coil on the three other sides
