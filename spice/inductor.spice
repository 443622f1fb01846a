* ==============================================================================
* inductor.spice   lumped spiral inductor with loss and coil capacitance
* ==============================================================================
* The kit has no inductor model. Each coil is an octagonal spiral on
* TopMetal2 with its underpass on TopMetal1, as the kit's own inductor cells
* are drawn. The loss is a fixed series resistance set for Q at 2.4 GHz, so
* the Q rises in proportion to frequency about that value. l is the coil's
* inductance and must match its spiral (Mohan's current-sheet expression).
* Each spiral is about the narrowest whose metal loss at 2.4 GHz, skin effect
* included, stays under 80 % of the model's series resistance, so the Q of
* 12.5 is within reach and the capacitance no larger than it must be.
*
* The capacitance is the textbook lumped form: each turn crosses the
* underpass over width^2, giving turns*width^2*eps/t across the coil, and
* half of the spiral's oxide capacitance length*width*eps/h sits at each end.
* The fringe field of the spiral's edges is not counted. The figures are from
* the kit's libs.tech/parasitics/itf/sg13g2_typ.itf:
*
*   oxide permittivity                     4.1
*   TopMetal1 top to TopMetal2 bottom      2.8 um  (4.8 um oxide, 2.0 um metal)
*   TopMetal2 bottom above the substrate   11.23 um (dielectrics below it)
*
* They give 12.97 and 3.233 aF/um^2, the area capacitances of TopMetal2 to
* TopMetal1 and to the substrate in libs.tech/magic/ihp-sg13g2-extract.tech.
* The capacitors are the kit's cparasitic, so they follow the back-end corner.
* The spiral's length is 8 tan(22.5 deg) per turn times the mean diameter.

.subckt inductor a b sub l=1n q=12.5 turns=2 width=10u space=2.1u diameter=100u
.param mean_diameter = {diameter - turns*width - (turns - 1)*space}
.param spiral_length = {8*0.41421356*turns*mean_diameter}
.param c_across      = {turns*width*width*12.965e-6}
.param c_end         = {spiral_length*width*3.233e-6/2}

L1      a       m       {l}
R1      m       b       {6.283185307*2.4e9*l/q}
XCab    a       b       cparasitic  c={c_across}
XCa     a       sub     cparasitic  c={c_end}
XCb     b       sub     cparasitic  c={c_end}
.ends inductor
