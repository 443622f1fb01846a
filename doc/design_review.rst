=====================
applmv design review
=====================

The plan was reviewed before design work by reviewers who had no part in it
and who worked concrete cases through it. A second review of the plan added
three cases (S1 to S3). The table below gives each failing case, its
severity, the fix and the test or run that covers it. Where a part is not
built yet, the row says so, and the case stands in signoff/pending.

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
     - rx at every corner. The model bench that prints the IF load is not
       built yet.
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
       wake: a second wake-up in the same run.
   * - R5
     - Tank-node devices exceed the kit's 1.6 V terminal limit at ff_hot.
     - high
     - The tank is sized for a swing near 0.25 V per side (L/2 = 2 nH).
     - tune and rx print vmax_v, the largest tank-node voltage against
       vss, held to 1.6 V by the project rows tank_voltage and
       tank_voltage_receive at every corner. tank_voltage reads 1.62 V at
       ff_hot and stands in signoff/pending.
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
       scripts/seq_spice.py fails unless clk has exactly one sink.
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
     - Project rows tank_voltage and tank_voltage_receive. The case held:
       the tuning bench reads 1.62 V at ff_hot, and the row is pending.
     - tune and rx at every corner.
   * - S3
     - The wake bench sets no tuning voltage, so a wake-up that times out
       at the low end can pass.
     - medium
     - wake runs at both ends of the control range and reports the worse
       figures.
     - wake at every corner.
