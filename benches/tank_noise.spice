* ==============================================================================
* tank_noise.spice   multisine stand-in for the tank noise
* ==============================================================================
* 56 tones from 2.0 to 3.1 GHz, 20 MHz apart, with fixed pseudo-random
* phases, carry the given density in A/rtHz between p and n. Unlike trrandom
* they set no breakpoints, which at a 5 ps maximum step restart the step at
* 0.5 ps after every sample and add a fifth to the time points.

.func tone_phase(k) {360*(k*k*0.6180339887 - floor(k*k*0.6180339887))}

.subckt tone_octet p n first=0 amplitude=0 start=2g step=20meg
I0 p n sin(0 {amplitude} {start + (first + 0)*step} 0 0 {tone_phase(first + 0)})
I1 p n sin(0 {amplitude} {start + (first + 1)*step} 0 0 {tone_phase(first + 1)})
I2 p n sin(0 {amplitude} {start + (first + 2)*step} 0 0 {tone_phase(first + 2)})
I3 p n sin(0 {amplitude} {start + (first + 3)*step} 0 0 {tone_phase(first + 3)})
I4 p n sin(0 {amplitude} {start + (first + 4)*step} 0 0 {tone_phase(first + 4)})
I5 p n sin(0 {amplitude} {start + (first + 5)*step} 0 0 {tone_phase(first + 5)})
I6 p n sin(0 {amplitude} {start + (first + 6)*step} 0 0 {tone_phase(first + 6)})
I7 p n sin(0 {amplitude} {start + (first + 7)*step} 0 0 {tone_phase(first + 7)})
.ends tone_octet

.subckt tank_noise p n density=0
* each tone carries the noise power of its 20 MHz
X0 p n tone_octet first=0  amplitude={density*sqrt(40meg)}
X1 p n tone_octet first=8  amplitude={density*sqrt(40meg)}
X2 p n tone_octet first=16 amplitude={density*sqrt(40meg)}
X3 p n tone_octet first=24 amplitude={density*sqrt(40meg)}
X4 p n tone_octet first=32 amplitude={density*sqrt(40meg)}
X5 p n tone_octet first=40 amplitude={density*sqrt(40meg)}
X6 p n tone_octet first=48 amplitude={density*sqrt(40meg)}
.ends tank_noise
