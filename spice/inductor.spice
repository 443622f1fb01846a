* ==============================================================================
* inductor.spice   lumped inductor with series loss for Q at 2.4 GHz
* ==============================================================================
* The kit has no inductor model. The loss is a fixed series resistance, so
* the Q rises in proportion to frequency about its value at 2.4 GHz.

.subckt inductor a b l=1n q=12.5
L1 a m {l}
R1 m b {6.283185307*2.4e9*l/q}
.ends inductor
