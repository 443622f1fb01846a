=====================
applmv design review
=====================

The plan was reviewed before design work by reviewers who had no part in it
and who worked concrete cases through it. A second review of the plan added
three cases (S1 to S3). Revision 2 of the stage (AC-coupled pair gates and a
cascode stage bias) was reviewed in the same way (R10 to R14), and three
faults of the first benches were found by reading them and their waveforms
(B1 to B3). Reading revision 2 as built found four more (B4 to B7), the
review of revision 3 three (R15 to R17), and reading revision 3 as built,
with trial runs on its netlists, six (B8 to B13), and reading the merged
core netlist one (B14), and reading the pins against the benches one
(B15). The table below gives each
failing case, its severity, the fix and the test or run that covers it.

1. Findings
===========

The findings are listed in the order of the review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Pair gates driven from the opposite drains form a DC latch of loop
       gain gm RL, which the pair offset flips before the LC starts.
     - high
     - Each pair gate is driven from the opposite tank node, which sits at
       vdd at DC and at the IF (spice/lmv_core.spice).
     - tune and wake start from power-down, bias released at a clock edge,
       with a differential current of gm times three sigma of the pair
       offset, at every corner; ready_amplitude_mismatch, five samples.
   * - R2
     - The IF negative-resistance boost of a drain-coupled pair is not a
       fixed factor and can kill the LO.
     - high
     - The tank-node gate drive removes the IF loop. The gain is closed
       without a boost.
     - rx at every corner. The model bench prints the IF load that it
       finds (rl_ohm) at every corner.
   * - R3
     - -50 dBm was converted to 31.6 mV.
     - medium
     - -50 dBm from a matched 50-ohm source is 1.0 mV peak at the pin. The
       pin amplitude is read by FFT of rf_in in the same run.
     - tests/test_measure.py: -50 dBm into 50 ohm reads 1.00 mV.
   * - R4
     - A stale osc_ok from an earlier wake-up lets ready rise without
       oscillation.
     - high
     - The comparator's output latch and the synchroniser are cleared while
       det_en is low. WAIT ignores osc_ok for 3 cycles and needs 2 highs in
       a row. The replica offset sets the threshold.
     - tests/rtl: stale osc_ok across OFF, oscillator held off (timeout).
       seq: the same cases around the model, a forced stale decision into
       WAIT and one high decision in WAIT. wake: a second wake-up in the
       same run.
   * - R5
     - Tank-node devices exceed the kit's 1.6 V terminal limit at ff_hot.
     - high
     - The tank is sized for a swing near 0.25 V per side (L/2 = 2 nH).
     - tune and rx print vmax_v, held to 1.6 V by the project rows
       tank_voltage and tank_voltage_receive at every corner. Since
       revision 2 it is taken between the terminals of each device on a
       tank node or a pair gate (R12).
   * - R6
     - Enable is ignored until READY, and READY drops the bias.
     - medium
     - Enable low sends every state to OFF. READY keeps bias_en and det_en.
     - tests/rtl: enable dropped in each state. wake prints the final
       amplitude over the last 200 ns of a run 0.5 us past ready.
   * - R7
     - The free-running clock alone exceeds the power-down limit.
     - high
     - One hand-instantiated sg13g2_lgcp_1 feeds every register; the
       comparator clock is a second gate on its output.
     - pd at every corner with the sequencer as kit-cell transistors;
       scripts/seq_spice.py fails unless clk has exactly one sink, and
       flow/run.sh fails unless the routed clk net has exactly one sink,
       the clock gate.
   * - R8
     - CI time was undercounted by about two.
     - medium
     - Benches were recounted against the measured cost of about 2 ms per
       time point of the whole front end.
     - The time of each bench run is printed in the CI log.
   * - R9
     - The receive bench read the LO inside the start-up, and the IF only
       to a bin.
     - high
     - The LO is counted over the last 100 cycles of a 0.5 us tone-free
       run. The IF is read with a Hann window, zero padding and peak
       interpolation.
     - tests/test_measure.py: a 2.2 MHz tone reads 2.20 MHz within 0.1 dB.
       rx at ss_cold.
   * - S1
     - Gear integration at 10 ps reads an LC frequency 0.76 % low, so
       tuning_low can pass while the silicon misses 2.400 GHz.
     - high
     - tune runs trapezoidal integration at 2 ps and corrects each
       frequency by (w h)^2 / 12 for the mean step taken. rx uses the
       same method at 5 ps in both of its runs.
     - tests/test_lc_tank.py: an LC tank of known frequency reads within
       20 ppm; gear at 10 ps reads more than 0.5 % low.
   * - S2
     - Overvoltage on the tank-node devices is measured but no row limits
       it.
     - medium
     - Project rows tank_voltage and tank_voltage_receive. The case held
       on the first circuit (1.62 V at ff_hot) and was closed by
       revision 2 (R12).
     - tune and rx at every corner.
   * - S3
     - The wake bench sets no tuning voltage, so a wake-up that times out
       at the low end can pass.
     - medium
     - wake runs at both ends of the control range and reports the worse
       figures.
     - wake at every corner.
   * - R10
     - Gate-bias resistors with a corner above the IF put their noise on
       the switching instants and add 3 dB to 4 dB to the noise figure,
       which frozen-state .noise cannot show.
     - high
     - Cg = 5 pF (four 29 um MIM units) and Rg = 300 kohm (eight rppd bars
       in series), so the gate's noise resistance at 2 MHz is near
       0.85 kohm. nf adds the gate nodes' IF noise through the switching
       gain (2/pi) I RL / A, with the gate amplitude taken from its own
       transient.
     - nf at every corner prints nf_gate_db and nf_gate_pct.
   * - R11
     - With Cg in place the tank feeds cannot freeze the pair, and s11
       measured the balanced state twice.
     - high
     - The pair gates are brought out as taps p1 and p2. s11 and nf hold
       them at vgp plus and minus the gate amplitude, with the tank taps at
       vdd through 1 uH feeds, and read each pair device's current. Since
       revision 3 the gate feeds have no choke and hold the gates at RF
       too (B4).
     - s11 and nf fail where the on device carries under 90 % of the pair
       current in either state.
   * - R12
     - The tank still reaches about 1.6 V at ff_hot against vss.
     - high
     - The detector gates are AC-coupled to vgp like the pair's. The tank
       rows take the largest voltage between two terminals of each MOS
       device with a terminal on a tank node or a pair gate.
     - tune and rx at every corner print vmax_v over those devices.
   * - R13
     - Waking from power-down must recharge both Cg, and a vgp pulled to
       vss would let the stage draw several mA when the gates arrive.
     - medium
     - vgp and both gates are held at vdd in power-down. The precharge
       switches (PMOS, because vgp is near vdd) are closed in BIAS alone,
       from a state bit of the sequencer.
     - wake at every corner prints idd_peak_bias_ma for each wake-up;
       tests/rtl checks that pre is high exactly in BIAS.
   * - R14
     - CI time was counted at about half.
     - medium
     - Each bench was shortened where its waveforms showed it settled
       (rx and nf with trtol = 1000 and a binding maximum step, wake at a
       60 ps step scheduled from ready, tune at 5 ps), the comparator
       clock stops in READY, and the extracted core merges its parallel
       fingers.
     - scripts/bench_times.py prints the minutes of every run in the CI
       log; the README lists them against the budget.
   * - B1
     - rx, nf and s11 held vtune at 0.35 V (nf at vdd/2) at every corner,
       so the receive bench's LO sat at 2.324 GHz at ff_hot, outside the
       band.
     - high
     - Each run first searches vtune, in at most 8 steps of op and ac,
       for a small-signal tank resonance at 2.442 GHz.
     - rx, nf and s11 print vtune_v; rx and nf print lo_ghz.
   * - B2
     - The LO's second harmonic reached -52 dBm at the RF pin with no row
       and no datasheet figure.
     - medium
     - A figure for the second-harmonic power delivered to the 50-ohm
       source, now h2's lo2_leak_dbm (B11).
     - h2 at every corner.
   * - B3
     - One rx run took 31 minutes of one core and the whole CI run
       303 CPU-minutes, before the extracted core was added.
     - medium
     - As R14.
     - scripts/bench_times.py in the CI log.
   * - B4
     - s11 and nf held the pair gates through 1 uH feeds that are open at
       RF, so each gate followed the opposite tank node through Cg and the
       on device rang the tank, a path that the running receiver does not
       have. input_match read -4.10 dB at ff_hot.
     - high
     - The gate feeds have no choke, so a frozen state holds the gates at
       DC and at RF, as an LO driver would. The model bench's frozen
       states use the same feeds.
     - s11 and nf at every corner and crossing, with the on-device share
       check kept.
   * - B5
     - With the gates held at RF the input resonance sat above the band at
       ff_hot (-52 ohm of reactance at the band centre, Lg = 12 nH).
     - high
     - Lg = 13.5 nH with the tail filter and trap of B6 in place, which
       put the receive state's input reactance near zero at tt and both
       frozen states at -11.4 dB to -13.5 dB over the corners.
     - s11 at every corner and crossing; rx prints s11_rx_db, the match
       at the tone with the LO running.
   * - B6
     - The LO's second harmonic reached -43 dBm at the pin at ff_hot.
     - medium
     - Revision 3 put a tail filter (2 nH parallel 0.55 pF, open near
       4.80 GHz) between the Mcs drain md and the pair's sources cs, and a
       trap (10 nH series 0.10 pF, near 4.83 GHz with its node's wire load)
       from md to vss. A trap on cs itself cut the harmonic as well but took
       4 dB of conversion gain (doc/failures.rst). Project row lo2_leakage
       at -60 dBm. Revision 4 re-tuned the cure (B10).
     - h2 at every corner and crossing (B10, B11).
   * - B7
     - A strong tone pushes the free-running LO, and the datasheet's gain
       against input level came from the model alone.
     - medium
     - make large-signal runs rx at tt with the tone at -40, -30 and
       -25 dBm and records the gain, the IF and the LO shift.
     - That record, named in the datasheet's large-signal section.
   * - R15
     - A shunt trap between Lg and Cblk divides the real part of the match
       by about five, and no Lg restores it.
     - high
     - No shunt element on the gate side of the input network. The cure
       sits between Mcs and the pair's sources.
     - s11 and rx at every corner.
   * - R16
     - The receive run's 20 ps step makes a network answer at 4.9 GHz as it
       would at 3.3 % more, so the second harmonic was read off its true
       frequency by more than a trap's width.
     - medium
     - rx reads the harmonic from a tone-free run of its own at 5 ps (0.2 %
       shift), and scales it by the AC path from cs to the pin to the
       worst frequency of 4.80 to 4.97 GHz at the receive operating point.
     - Replaced by h2 (B11), which reads the harmonic at both band edges
       from its own runs at 5 ps.
   * - R17
     - The planned drawn-block rows of the bias and the detector cannot
       fail for a layout that passes LVS.
     - medium
     - The detector's row is a wake-up with the oscillator held off, and
       the bias's row the input match with the drawn bias.
     - Not built yet: the drawn blocks of the architecture's layout
       section are still to come, and signoff/pending lists them.
   * - B8
     - The start-up row could not fail. tune ended at 405 ns and took its
       final amplitude from its last 15 ns, so t_start_us stayed under
       0.40 us for an oscillator still growing at the end of the run.
     - high
     - tune reads the amplitude in two windows 50 ns apart, and prints a
       start time to 80 % of the later one only when the two agree within
       2 %. Otherwise it prints the two amplitudes and no start time, and
       the startup row fails for a missing figure.
     - tune at every corner; the slowed-start trial of the datasheet's
       verification section (tests/cases/slow_start.patch on a copy).
   * - B9
     - rx applied the tone through a six-digit substitution and printed it
       with ten digits, so the pin phasor turned by 0.61 degrees per
       0.5 us at tt and s11_rx_db was uncertain by about 2 dB.
     - medium
     - The tone goes to the source as a vector, and rx and the command
       benches read the applied frequency back from the source.
     - rx at every corner; tests/test_measure.py holds a tone applied
       3.4 kHz off its nominal frequency, read right with the applied
       frequency and more than 0.5 dB off with the nominal one.
   * - B10
     - The second-harmonic cure rested on an inductor model with no coil
       capacitance. With its own capacitance the 10 nH trap coil moved the
       harmonic at the band's top edge to -54.2 dBm at ss_cold and
       -53.2 dBm at ff_hot_wcs.
     - high
     - spice/inductor.spice carries the capacitance of a stated spiral on
       TopMetal2 for every inductor, and the cure was re-tuned on it to
       -63 dBm or lower (datasheet, second-harmonic cure).
     - h2 at every corner and crossing.
   * - B11
     - rx scaled the harmonic by an AC path read 7 MHz low, about 0.5 dB
       optimistic at ff_hot, and its tests held only a record constant
       from t = 0 and monotonic paths.
     - medium
     - h2 reads the harmonic directly at both band edges, placing the LO
       so that the network sees the harmonic at twice the edge at the
       5 ps step, after a settling check; rx no longer reads it.
     - h2 at every corner; tests/test_h2.py holds records with a start-up
       part, a drifting harmonic and a harmonic that differs between the
       two runs in both orders.
   * - B12
     - The README and the datasheet made claims that the netlists and runs
       do not bear out (headroom independent of the supply, the cure
       comparison's ss_cold cell, the thinnest margin, the trap's
       frequency, the vgp resistor), and rx and wake printed "Too many
       iterations without convergence" at each stop point.
     - medium
     - The documents were corrected against the netlists and the
       clean-clone run. The message is stale: each operating point's first
       Newton attempt runs out of iterations before dynamic gmin stepping
       finishes it, and ngspice keeps that text and prints it at the next
       pause (doc/failures.rst, 23).
     - tests/cases/stale_pause.sp shows the same message after a stepped
       operating point and "pause requested" at the second stop.
   * - B13
     - CI took 15.6 times the CPU of rx at tt, about 95 minutes on a
       2-core machine of the slower kind, with no room for the drawn
       blocks or the quadrature version.
     - high
     - CI is counted in Y, the CPU time of rx at tt of commit 0fb3af7.
       tune, core, rx, nf, the model bench, wake and pd were shortened or
       run at a coarser step where a finer or longer run showed their
       figures kept, and rx lost its second-harmonic run.
     - scripts/bench_times.py prints every run and the whole in Y in the
       CI log; the clean-clone run of commit 11cd963 printed 11.65 Y, and
       the README lists each bench against 12 Y.
   * - B14
     - Merged devices set ng to the finger count, and the kit divides gate
       fringe by ng, so match and gain sat on a tank 84 MHz high.
     - high
     - Merged with m, input, tank and vgp re-centred.
     - merge_match, make band-edges
   * - B15
     - Pins omitted the benches' vtune source and ibias compliance; ready
       implied a settled LO.
     - medium
     - Pins and section 4 state them.
     - op prints ibias_headroom_v; rx with vtune shunted, named in the
       datasheet.
