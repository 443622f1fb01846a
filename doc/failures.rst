====================
applmv design failures
====================

Each failure met while building the first circuit and its revisions 2 to 4
is listed with its cause and fix. Figures name the run that showed them.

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
against 2.5 minutes on the schematic. layout/merge_fingers.py was written to
give one device for each set of parallel fingers, keeping every wiring
capacitance, and the core bench on that netlist took 3 minutes at tt. Its
first form summed the widths into one device of many fingers, which lost
the fingers' gate fringe (failure 26).

13. The frozen-state match missed at ff_hot
===========================================

The input match of the frozen switching states read -11.1 dB at tt,
-13.1 dB at ss_cold and -4.10 dB at ff_hot on the extracted core with
Lg = 12 nH, in the clean-clone runs of commits 348ddbc, f73e2c6 and ef1a03b,
and -7.36 dB at ff_hot on the schematic core in a scratch s11 run. Scratch
sweeps of Lg on the extracted core met -8 dB at ff_hot from 14.5 nH. The
figure of 18.2 dB of conversion gain at ss_cold with 14.7 nH came from a
scratch rx run whose folder was not kept. It was not borne out: a trial rx
run of the same netlist with 14.7 nH read 20.8 dB at ss_cold (design
review, B5). The cause was the bench, not Lg alone. The frozen states held
the pair gates through 1 uH feeds that are open at RF, so each gate followed
the opposite tank node through Cg (failure 18). With the gates held at RF
and the second-harmonic cure in place, Lg = 13.5 nH meets the row at every
corner (revision 3).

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

18. The frozen states were not frozen at RF
===========================================

s11, nf and the model bench held the pair gates through 1 uH feeds, which
are open at RF. Each gate then followed the opposite tank node through its
5 pF Cg, and the on device's drain current rang the tank and returned to
the common-source node, which the running receiver does not do: its
switching pair's differential drain current has no component at the RF. The
gate feeds now have no choke, so the frozen states hold the gates at RF as
an LO driver would. With that change alone, s11 at ff_hot read -6.75 dB
instead of -4.10 dB (scratch s11 run, Lg = 12 nH).

19. A trap at the common-source node took 4 dB of conversion gain
=================================================================

A series trap of 4 nH and 0.25 pF from cs to vss, tuned to 5.05 GHz,
lowered the second harmonic at the pin by 13 dB to 21 dB in scratch 5 ps
runs, and its AC load at the RF cost only 0.4 dB of RF current. The nf
bench's transient read 17.1 dB of conversion gain at tt against 21.3 dB
without it (scratch nf runs, Lg = 14.5 nH). AC runs of the balanced and
frozen states did not show the loss, so it lies in the switching itself.
The likely cause is that the pair's sources follow the higher gate, and
that ripple keeps one device conducting through each crossing. Held at
twice the LO, cs drops both devices' VGS at the crossing, and the RF
current flows into the node's capacitance instead of the pair. A tail
filter between the Mcs drain and cs, open at twice the LO, does the
opposite and raised the gain to 23.5 dB. The cure keeps cs free and traps
the Mcs drain behind the filter instead.

20. Larger tail inductors detuned the running receiver's match
==============================================================

A tail filter of 4 nH (resonant at 4.88 GHz) cut the second harmonic by
another 6 dB and read 24.5 dB of conversion gain at tt, but the AC match of
the balanced receive state fell to -5.8 dB at tt and -4.6 dB at ss_cold
(scratch AC runs, Lg = 14.5 nH), while the frozen states stayed near
-14 dB. The filter's reactance at the RF (j82 ohm) lifts the Mcs drain at
the RF, which reaches the gate through Cgd. The filter stays at 2 nH
(j42 ohm), and a trap at the Mcs drain supplies the rest of the rejection.

21. A trap of 0.25 pF at the Mcs drain loaded the RF
====================================================

A trap of 4 nH and 0.25 pF from the Mcs drain to vss behind the 2 nH tail
filter took the harmonic to -79 dBm to -83 dBm at the band centre, but the
conversion gain fell from 23.5 dB to 20.3 dB at tt and 18.4 dB at ss_cold,
and a plain 0.3 pF there cost as much (scratch nf runs). Below resonance the
trap is a capacitor of about 0.3 pF at the RF, which takes RF current from
the filter. A trap of 10 nH and 0.10 pF has a third of that load at the RF
and read 23.1 dB at tt and 21.4 dB at ss_cold (scratch nf runs, Lg =
13.5 nH).

22. The frozen-state Gm did not go with the running mixer
=========================================================

With the tail filter and trap in place, the model bench's Gm (the RF current
out of Mcs with the pair frozen) and IF load (the drains with the pair held
off) read the model 3.0 dB high at ss_cold and within 0.8 dB elsewhere
(scratch model runs). At 1.14 V the on device is in triode at the LO peaks
and feeds the drain IF back to cs and md as RF, which cut the pair's net IF
current by 2.3 dB, and at tt the old agreement came from that loss
cancelling the extra RF current of the running tail network. Taking the
on device's frozen drain current and an IF load measured with the LO running
read the model 2.0 dB to 2.5 dB low at every corner, because a frozen state
is not the running mixer. Gm is now the RF-to-IF transconductance of the
running stage, pi times the IF current between drains held at IF ground
over the pin's RF amplitude, from a receive transient of its own, and the IF
load is taken with the LO running and a known IF current between the
drains. The model then agreed within 0.19 dB to 0.82 dB (scratch model runs
of the same netlist).

23. "Too many iterations without convergence" at each stop point
=================================================================

rx, wake and h2 print "doAnalyses: Too many iterations without convergence"
where a plain deck prints "pause requested" at a stop point. The message is
stale. Each operating point of these decks first fails its plain Newton
iteration and is then finished by dynamic gmin stepping (the log notes
"Starting dynamic gmin stepping" before every analysis). ngspice stores the
text of that first failure, because the analysis is not a transient, and
prints the stored text at the next pause instead of the pause's own message.
tests/cases/stale_pause.sp shows the same with a small circuit whose
operating point needs stepping: its first stop prints the stale text and its
second "pause requested". No time point of the transient fails to converge,
so nothing was changed.

24. The revision-3 cure on inductors with their own capacitance
===============================================================

With the spiral capacitance in the inductor model and the revision-3 values
(Lg 13.5 nH, 2 nH tail filter, 10 nH trap), the frozen states read -8.05 dB
at ss_cold and the harmonic at the band's top edge -57.3 dBm at tt (h2 runs
in a copy, LO at 2.483 GHz). The 10 nH coil's own capacitance moves the trap,
and at 4.9 GHz the coil is no longer the inductor the trap was tuned with.
A low-impedance trap of 2 nH and 0.47 pF behind a 3 nH tail filter took the
harmonic to -95.9 dBm at tt and -81.6 dBm at ff_hot_wcs, but the conversion
gain fell to 18.37 dB at tt and 17.02 dB at ss_cold (rx and nf runs), because
in the running mixer every capacitance at md takes RF current. The frozen
AC study had shown no such loss. A 10 nH trap with 21 fF behind the 3 nH
filter kept the gain (23.0 dB at tt) but left the top edge at -64.8 dBm at
ss_cold. The fix is the 3 nH parallel 0.34 pF filter (4.94 GHz) with a
7 nH and 0.08 pF trap (4.80 GHz), Lg 11.5 nH and L/2 = 1.94 nH
(datasheet, section 8).

25. One vtune step left the harmonic off the band edge
======================================================

h2 first placed the LO with one vtune step, from the running LO counted at
25 ns over its small-signal resonance. With the revision-3 values on the new
inductor model the top-edge LO of ss_cold landed at 2.432 GHz, and with the
low-impedance trap at 2.466 GHz, so the script's placement check gave no
figure. One step assumes that the resonance moves linearly with vtune and
that the running LO keeps its ratio to the resonance, and neither holds
exactly. Those two netlists were not run again. A second count, at 45 ns in
the h2 runs of commit 31379b3 and at 40 ns since, corrects what the first
step left, and in those runs the harmonic landed within 0.06 % of twice the
edge at tt and ss_cold.

26. The merged core netlist lost the gate fringe
================================================

layout/merge_fingers.py wrote each set of parallel fingers as one device
with the summed width and ng set to the finger count. The kit's MOS models
divide the outer fringe capacitance by ng, so a merged device of 72 fingers
carried the fringe of one. At the Mcs operating point (VGS 0.55 V, VDS 0.3 V,
tt) the merged device had Cgg 0.118 pF and Cgd 0.043 pF against 0.174 pF and
0.071 pF for the fingers as extracted, and the small-signal tank resonance at
vtune = vdd/2 lay 84 MHz above the extraction's. The input network and the
tank had been centred on a circuit that the layout does not make, and no
bench compared the merged netlist with Magic's netlist of every finger. On
the extraction as drawn the frozen states read -7.51, -6.54 and -8.34 dB at
tt, ss_cold and ff_hot and -6.07 dB at the crossing ss_cold_high, and the
conversion gain 18.51, 17.26 and 19.03 dB (s11 and rx, signoff sim at
commit 266e5a1).

The merge now writes each finger's own width with ng = 1 and m set to the
finger count, and the core configuration's merge_match row holds the
frozen-state S11 of the merged netlist within 0.1 dB of the extraction. On
the old merge that row read 10.0, 8.6 and 10.8 dB.

The circuit was then centred again on the extraction. Lg of 9.5 nH put the
frozen states' input resonance in the band, but the running receiver's input
resonates lower than the frozen states', so its gain falls towards the
band's top edge. There the gain at ss_hot read 18.43 dB (rx in copies, LO
at 2.486 GHz). A smaller Cex or Lg raised it, to 19.20 dB with Cex of 6 um
and Lg of 10.1 nH and to 18.85 dB with Lg of 9.2 nH, and cost the frozen
states' S11 at ss_hot and ff_hot_low, which fell to -7.8 dB and -9.5 dB.
RL 8 % and 17 % higher read 18.40 dB and 18.31 dB, and RL 9 % lower
18.39 dB, because at 1.14 V and 85 C the pair runs out of headroom at the
LO peaks. A vgp resistor of 8.2 kohm instead of 10.3 kohm lowers the
common-source node from 0.28 V to 0.23 V, and with Lg of 9.3 nH the gain at
the top edge at ss_hot rose to 19.39 dB. Mcs keeps about 40 mV over its
saturation voltage at ff_hot. Ct of 0.88 pF instead of 0.95 pF restores the
band's centre.
