====================
applmv design failures
====================

Each failure met while building the first circuit and its revision 2 is listed
with its cause and fix. Figures name the run that showed them.

1. LO shifted by the tone under gear integration
================================================

The receive bench first read the IF at 3.78 MHz for a tone placed 2 MHz above
the measured LO. Gear integration with a 10 ps maximum step lowers an LC
frequency by about (w h)^2 / 3, and the tone changed the steps that the
truncation control took (mean 4.0 ps without it, 5.4 ps with it), so the LO
of the tone run sat 1.8 MHz below the LO of the tone-free run. Runs of the
scratch core at 2 ps agreed within 30 kHz, and trapezoidal integration at
5 ps within 66 kHz at less than half the CPU time. The receive bench now uses
trapezoidal integration at 5 ps in both runs, and the tuning bench 2 ps with
the (w h)^2 / 12 term corrected for the mean step taken.

2. Inversion-mode varactors gave a steep tuning curve
=====================================================

NMOS varactors with the gate on the tank and source and drain at vtune moved
the LO from 2.28 GHz to 2.66 GHz between vtune = 0.85 V and 0.95 V at tt
(scratch transients of the whole front end), because their capacitance
switches at the threshold voltage. Accumulation-mode PMOS varactors with the
well at vtune change gradually from 0.1 V to 0.8 V, and replaced them.

3. Drain headroom limited the conversion gain
=============================================

Raising RL from 487 ohm to 600 ohm lowered the gain of the scratch core from
19.1 dB to 18.6 dB, and raising the stage current by 17 % lowered it to
18.1 dB (5 MHz IF at the filter output, tt). The drains sit near 0.8 V and
the common-source node near 0.6 V, so the pair enters triode at the LO peaks
and its channel shunts the IF. A wider pair (96 um against 64 um) lowers its
VGS, switches fully on the 0.25 V swing and raised the gain to 20.3 dB.

4. Seeded noise with short samples cut the time step
====================================================

A trrandom kick with 10 ps samples put a breakpoint every 10 ps and took
75,000 time points for 150 ns against 30,000 without it. A 100 ps sample
keeps nine tenths of the noise density at 2.4 GHz.

5. ngspice has no pi in parameter expressions
=============================================

The inductor's series loss first used pi in a brace expression, which
ngspice rejects. The constant is written out.

6. IF filter resistors set the noise figure
===========================================

The first noise-figure estimate read 11.3 dB at tt and 14.0 dB at ff_hot
(nf bench, signoff sim), against 10 dB. The two 12 kohm rppd series
resistors of the IF filter made 82 % to 85 % of the IF noise, because their
noise reaches the buffer unfiltered at 2 MHz while the source's own noise
reaches the output at about 5.7 nV/rtHz. They were cut to 2 kohm with the
capacitors raised to 5.2 pF, which keeps the pole near 15 MHz.

7. The bias settled too slowly for the LO count
===============================================

At ss_cold with vtune = 0.1 V the oscillator started only about 330 ns after
the bias was released, inside the tuning bench's counting window, which then
read 1.80 GHz from start-up crossings. The Mcs replica's 17 uA had to slew the
3 pF DC block through a 25 kohm feed. The replica now carries 34 uA on two
fingers and the feed is 10 kohm, and the tuning runs last 0.5 us.

8. Conversion gain collapses at ff_hot
======================================

The first whole run (signoff run in a clean clone) gave 19.7 dB at tt and
20.4 dB at ss_cold but 14.7 dB at ff_hot. An operating-point run of the
first circuit's netlist at each corner showed two causes. The stage drew
1.27 mA at tt, 1.08 mA at ss_cold and 1.58 mA at ff_hot, because the Mcs
replica worked at its own VGS while Mcs worked at the common-source node.
The pair's drain-source voltage at rest was 0.28 V, 0.35 V and 0.19 V,
because its gates sat at vdd through the tank and its drains one RL drop
below vdd, so at ff_hot its triode channel shunted RL at the IF.

Revision 2 of the stage AC-couples the pair gates through Cg and biases them
at vgp through Rg, and biases the stage as a wide-swing cascode mirror. The
receive-state operating point (bench op) now reads 1.33 mA, 1.28 mA and
1.39 mA with the pair at 0.55 V, 0.47 V and 0.69 V.

9. Tank-node voltage above 1.6 V at ff_hot
==========================================

At ff_hot the tuning bench read 1.62 V on the tank nodes at
vtune = vdd - 0.1 V, where the LO and the tank resistance are highest, so
the pair, varactor and rectifier gates saw vdd plus about 0.3 V against
vss (signoff sim, tune at ff_hot). With the pair and detector gates
AC-coupled, no gate on a tank node has its bulk at vss. The rows now take
the largest voltage between two terminals of each device with a terminal on
a tank node or a pair gate. In the tuning bench the varactor sets it, at
1.48 V at ff_hot in the clean-clone run of commit 348ddbc.

10. The first vgp diode tracked mobility, not threshold
=======================================================

vgp was first set by one long diode (w = 1 um, l = 4 um) at 20 uA in strong
inversion. Its overdrive rises with temperature as the mobility falls, so
vgp stayed near 0.9 V at every corner while the pair's VGS moved by 0.14 V.
The common-source node sat at 0.35 V, 0.29 V and 0.47 V at tt, ss_cold and
ff_hot (scratch op runs), and in oscillation at ff_hot it rose to 0.57 V,
leaving the pair about 0.1 V at the drain troughs. The replica's upper
device also sat at 0.05 V of VDS there. vgp is now a diode at the pair's
current density over an rppd drop, so the common-source node sits at
0.32 V to 0.33 V at every corner and rises to about 0.44 V in oscillation
at ff_hot.

11. The precharge does not hold the oscillator
==============================================

A scratch transient with the bias released at 20 ns and the precharge
closed until 270 ns showed the LO starting at about 220 ns, inside the bias
step. Cg is 13 ohm at the LO against a switch resistance of a few kilo-ohm,
so the closed switch cannot hold the gates at vgp. The precharge therefore
only sets the gates' DC level, and the wake-up figures are taken from the
start that actually happens.

12. One PSP device per extracted finger
=======================================

The first extracted core simulated each of its 414 fingers as a device of
its own, and the core bench did not finish within 10 minutes at any corner
against 2.5 minutes on the schematic. layout/merge_fingers.py now writes one
device for each set of parallel fingers with the summed width, areas and
perimeters, and keeps every wiring capacitance. The core bench on that
netlist took 3 minutes at tt.

13. The frozen-state match misses at ff_hot (open)
==================================================

The input match of the frozen switching states reads -11.1 dB at tt and
-13.1 dB at ss_cold but -4.10 dB at ff_hot on the extracted core (clean-clone
run of commit 348ddbc), and -7.36 dB on the schematic core. A held pair gate
still follows the opposite tank through Cg at RF, and that loop loads the
common-source node. Sweeps of Lg on the extracted core (scratch s11 runs)
met -8 dB at ff_hot from 14.5 nH, but the receive-state transconductance
then fell by 2.7 dB to 3.4 dB, and the receive bench read 18.2 dB at
ss_cold with 14.7 nH. Lg stays at 12 nH for the gain, and the row stands in
signoff/pending with these attempts.

14. Singular-matrix warnings on the extracted gate resistors
============================================================

With the extracted core, each Rg is a chain of eight rppd bars, and the
operating points of the noise bench warned of a singular matrix on the
chain's inner nodes before gmin or source stepping converged. The bench
voided every such run at four of the five crossings. It now accepts the
warning where a stepping method that follows it completes before any error,
and still fails a run whose source stepping fails (tests/test_nf_log.py).

15. The first model parameters read the gain 4.7 dB low
========================================================

The model bench's first cut took Gm as the RF current of the on pair device
in each frozen state and the IF load as half the differential impedance at
the drains in the receive state. At tt that gave 35.7 mS and 369 ohm, and
the model read 17.2 dB against 21.85 dB from the transistors' own 1 us
transient. The running mixer loses neither the current that the frozen pair
shows lost at the common-source node nor the load that the pair's output
conductance takes in the balanced state: the transient's drain IF over the
pin amplitude is (2/pi) times 22.5 ohm x S, and Mcs's frozen-state RF
current (42.8 mS) times the load resistors' drop over the stage current
(534 ohm) is 22.9. The model now takes the pair as the ideal current switch
of its equations. Gm is the RF current out of Mcs with the pair frozen, and
the IF load is the impedance at the drains with the pair held off (487 ohm
at tt). The first scratch run with those definitions read 21.15 dB at tt.

16. The detector threshold read from the start-up run was the settling
=======================================================================

The model bench first took the osc_ok threshold as the LO amplitude at which
vrect rose through vref in its start-up run. At tt that gave 12 mV, because
vref, on its larger capacitor, was still falling after enable when the
crossing came at 188 ns, before the LO had grown. The threshold now comes
from the bias and rectifier blocks alone, settled at their operating point,
with an LO of rising amplitude at the tank nodes (0.130 V at tt in a scratch
run).

17. Holding the pair gates at AC ground detuned the tank
========================================================

The phase-noise bench first removed the pair's cross-coupling by holding p1
and p2 at AC ground through their taps. Each Cg then sat across the opposite
tank node, and in a trial at tt the tank's impedance peak moved from
2.412 GHz to 1.343 GHz and fell from 426 ohm to 212 ohm. The bench now
cancels each pair device's transconductance with a controlled source in its
own copy of the core, so every device still loads the tank as it does while
running. The loaded tank's resonance then lies 0.8 % below the running LO at
tt.
