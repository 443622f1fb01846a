==========================================================
applmv: 2.4 GHz low-IF receive front end, IHP SG13G2
==========================================================

1. Description
==============

applmv is a 2.4 GHz low-IF receive front end for a wireless microcontroller.
One current-reuse stage of about 1.3 mA at 1.2 V is LNA, mixer and VCO at
once. An NMOS cross-coupled pair oscillates in an LC tank of lumped
inductors and PMOS accumulation varactors, and reaches each tank half
through RL in parallel with Ccpl. At the LO, Ccpl shorts RL and the pair
sustains the tank. At the IF, the inductor is a short and Ccpl is open, so
the pair is a single-balanced mixer loaded by RL, and the IF is taken at the
drains. The pair's tail is an inductively degenerated transconductor (Mcs)
with a gate-source Cex, which sets the input match and the noise together.
Each pair gate is driven from the opposite tank node through Cg and biased
through Rg, so the pair has no loop gain at DC or at the IF.

An rppd and cap_cmim low-pass removes the LO from the drains, and NMOS
source followers drive the ADC's 1 pF per side. A wide-swing cascode mirror
from a 10 uA reference biases the stage, with Mcs as the mirrored device
and the pair as its cascode. A source-coupled rectifier on the tank and a
clocked comparator raise osc_ok, and a wake-up sequencer turns enable into
bias release, a qualified osc_ok, a settling count and ready.

.. code-block:: text

                 vdd (centre tap)
                   |
       t1 o===[ L/2 | L/2 ]===o t2 ----------> rectifier -> comparator -> osc_ok
          |  Cvar         Cvar |
      RL||Ccpl            RL||Ccpl
          |                    |        gates: M1 <- Cg <- t2, M2 <- Cg <- t1, Rg to vgp
         d1                   d2 ----> if_filter -> if_buffer -> if_p, if_n (1 pF each)
          M1 \_____ cs ______/ M2
                    |
     rf_in - Lg - Mcs (Cex g-s) - Ls - vss        sequencer: clk 32 MHz, one clock gate
                    ^ vg from the bias mirror      enable -> bias_en, det_en, ready, timeout

The tank, gate and degeneration inductors are lumped models with a Q of 12.5
at 2.4 GHz and lie outside the drawn core. A SystemVerilog real-number model
(model/applmv_model.sv) carries the sequencer RTL itself and the stage's
gain, IF pole, LO start-up, osc_ok and supply current.

2. Pins
=======

The macro has the pins below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.14 V to 1.32 V, 0 C to 85 C
   * - rf_in
     - input
     - 50-ohm RF input through Lg, DC-blocked on chip
   * - if_p, if_n
     - output
     - IF, each loaded by 1 pF
   * - vtune
     - input
     - varactor control, 0.1 V to vdd - 0.1 V
   * - ibias
     - input
     - 10 uA reference current into the macro
   * - clk
     - input
     - 32 MHz
   * - rst_n
     - input
     - asynchronous reset, active low
   * - enable
     - input
     - wake-up request, synchronous to clk
   * - ready, timeout
     - output
     - sequencer status
   * - t1, t2, p1, p2
     - test
     - tank nodes and pair gates, open in use

3. Electrical characteristics
=============================

The table gives each figure at the three corners of the sign-off: tt
(1.2 V, 27 C), ss_cold (1.14 V, 0 C, worst-case passives) and ff_hot
(1.32 V, 85 C, best-case passives). Every analog figure comes from ngspice
on the extracted core beside the schematics of the other blocks. The noise
figure and the phase noise are estimates from .noise, because ngspice has no
periodic noise analysis and its devices are silent in transient. The
specification's limits are in section 7.

.. characteristics table: written by scripts/datasheet_table.py

Minimum and maximum are over tt, ss_cold and ff_hot, from the clean-clone run of commit ef1a03b.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - tt
     - Max
     - Unit
     - Netlist
   * - Supply current, receiving
     - 1.565
     - 1.651
     - 1.749
     - mA
     - extracted core, schematic others
   * - Stage current, receiving
     - 1.28
     - 1.327
     - 1.39
     - mA
     - extracted core, schematic others
   * - Supply and reference current, power-down
     - 0.3517
     - 0.4016
     - 1.484
     - uA
     - extracted core, schematic others, sequencer as kit cells
   * - LO at vtune = 0.1 V
     - 2.239
     - 2.263
     - 2.269
     - GHz
     - extracted core, schematic others
   * - LO at vtune = vdd - 0.1 V
     - 2.657
     - 2.721
     - 2.768
     - GHz
     - extracted core, schematic others
   * - LO in the receive runs
     - 2.434
     - 2.447
     - 2.457
     - GHz
     - extracted core, schematic others
   * - vtune for that LO
     - 0.3361
     - 0.3636
     - 0.4647
     - V
     - extracted core, schematic others
   * - Oscillator start-up from power-down
     - 0.2326
     - 0.251
     - 0.266
     - us
     - extracted core, schematic others
   * - Conversion gain, 2 MHz IF
     - 20.89
     - 21.85
     - 22.43
     - dB
     - extracted core, schematic others
   * - IF of a tone at LO + 2 MHz
     - 1.992
     - 2.027
     - 2.027
     - MHz
     - extracted core, schematic others
   * - DSB noise figure (estimate)
     - 5.285
     - 5.376
     - 6.234
     - dB
     - extracted core, schematic others
   * - S11, worse frozen state, 2.400 to 2.4835 GHz
     - -13.11
     - -11.13
     - -4.099
     - dB
     - extracted core, schematic others
   * - LO leakage at rf_in
     - -90.47
     - -88.67
     - -87.42
     - dBm
     - extracted core, schematic others
   * - LO second harmonic at rf_in
     - -47.88
     - -45.14
     - -43.22
     - dBm
     - extracted core, schematic others
   * - Phase noise at 1 MHz (Leeson estimate)
     - -119.3
     - -119.3
     - -119.1
     - dBc/Hz
     - extracted core, schematic others
   * - Loaded tank Q
     - 8.925
     - 8.925
     - 9.062
     - 
     - extracted core, schematic others
   * - Wake-up, enable to ready
     - 0.6865
     - 0.6865
     - 0.6865
     - us
     - extracted core, schematic others, RTL in d_cosim
   * - LO amplitude at ready over final
     - 0.9963
     - 1.001
     - 1.002
     - 
     - extracted core, schematic others, RTL in d_cosim
   * - Largest tank-device voltage, start-up
     - 1.274
     - 1.349
     - 1.482
     - V
     - extracted core, schematic others
   * - Largest tank-device voltage, receiving
     - 1.17
     - 1.17
     - 1.292
     - V
     - extracted core, schematic others
   * - Model conversion gain
     - 21.14
     - 21.14
     - 22
     - dB
     - model
   * - Model gain error against transistors
     - 0.7005
     - 0.7005
     - 1.123
     - dB
     - model and extracted core
   * - Model Gm (Mcs, frozen pair)
     - 40.25
     - 42.79
     - 51.71
     - mS
     - extracted core, schematic others
   * - Model IF load per side
     - 444.7
     - 487.3
     - 531.3
     - ohm
     - extracted core, schematic others
   * - Model IF pole
     - 9.963
     - 11.95
     - 14.51
     - MHz
     - extracted core, schematic others
   * - Model LO amplitude, t1 - t2 peak
     - 0.5757
     - 0.6185
     - 0.671
     - V
     - extracted core, schematic others
   * - Model start-up time constant
     - 32.31
     - 37.49
     - 53.82
     - ns
     - extracted core, schematic others
   * - Model detector threshold, t1 - t2 peak
     - 0.1151
     - 0.1297
     - 0.1514
     - V
     - schematic
   * - Core alone, band covered beyond 2.400 to 2.4835 GHz
     - 119.2
     - 123.6
     - 148.5
     - MHz
     - extracted core

.. end of characteristics table

4. Operating modes and wake-up timing
=====================================

The sequencer has the states below. Enable low sends every state to OFF.
One hand-instantiated sg13g2_lgcp_1 at clk feeds every register, so the
registers see no clock in OFF, and the comparator clock is a second gate
that runs in WAIT and SETTLE only.

.. list-table::
   :header-rows: 1

   * - State
     - Outputs
     - Leaves on
   * - OFF
     - all low, register clock gated
     - enable high: BIAS
   * - BIAS
     - bias_en, pre (precharge of the pair gates closed)
     - 8 cycles: WAIT
   * - WAIT
     - bias_en, det_en, comparator clock
     - osc_ok high on 2 cycles in a row after the first 3: SETTLE; 48 cycles after bias_en: FAIL
   * - SETTLE
     - bias_en, det_en, comparator clock
     - 8 cycles: READY
   * - READY
     - bias_en, det_en, ready
     - enable low
   * - FAIL
     - timeout, bias off
     - enable low

The LO starts during BIAS, 130 ns to 206 ns after bias_en (the model
bench's t_delay over the corners in the run named in section 3), because the precharge switches cannot
hold the pair gates against Cg at the LO. It is nearly full when WAIT
begins, so ready follows the shortest path of the sequence, 0.6865 us or
about 22 clock cycles after enable, at every corner. The timeout comes 48
cycles after bias_en when osc_ok never qualifies.

5. Typical curves
=================

The curves are drawn by scripts/datasheet_plots.py from the run folders of
the run named in section 3, and from `make model-sweep` for the last one.

.. figure:: lo_vtune.png

   LO against vtune at each corner: the tuning bench at both ends of the
   control range and the receive bench at its searched vtune.

.. figure:: if_spectrum.png

   Spectrum of if_p - if_n at tt with -50 dBm at LO + 2 MHz (0.5 us to
   2.5 us of the receive run, Hann window).

.. figure:: wake_up.png

   Wake-up at tt: tank voltage, enable, bias_en, osc_ok and ready over two
   wake-ups, the first at vtune = 0.1 V and the second at vdd - 0.1 V, where
   the tank swings further.

.. figure:: s11.png

   S11 across the band in both frozen switching states at each corner.

.. figure:: nf_breakdown.png

   Noise factor of the worse frozen state at each corner: source and
   transconductor (RF part), the IF part (RL, pair flicker, filter and
   buffer) and the gate network.

.. figure:: gain_power.png

   Conversion gain against RF power from the real-number model with the
   model bench's tt parameters. The model limits the RF current to the
   stage current, which sets its compression.

.. model sweep table: recorded from make model-sweep

The record of `make model-sweep` on the tt parameters of the run named in section 3 is below. All 31 powers from -70 dBm to -10 dBm in 2 dB steps ran, and none failed. The gain falls by 1 dB near -23 dBm at the pin. This compression comes from the model's limit of the RF current to the stage current alone, and was not checked on transistors.

.. list-table::
   :header-rows: 1

   * - RF power (dBm)
     - Model conversion gain (dB)
   * - -70
     - 21.14
   * - -50
     - 21.14
   * - -40
     - 21.12
   * - -30
     - 20.92
   * - -26
     - 20.61
   * - -24
     - 20.32
   * - -22
     - 19.89
   * - -20
     - 19.27
   * - -16
     - 17.33
   * - -10
     - 12.68

.. end of model sweep table

6. Layout
=========

The core (pair, Mcs, varactors, RL, Ccpl, Cex, tank capacitors, Cg, Rg and
the precharge switches) is drawn by layout/lmv_core.tcl in Magic from the
kit's device generators, 285 um by 191 um. The pair is a common-centroid
array (dummy A B B A dummy), and every other device is a mirrored pair about
the core's vertical axis, so that the tank nodes, the pair gates and the
drains carry matched wiring capacitance. Ports are labelled on metal in the
top cell. The inductors lie outside the core.

.. figure:: lmv_core_layout.png

   The drawn core.

7. Verification summary
=======================

.. verification summary: written after the run named in section 3

The run named in section 3 (`make test` in a clean clone with an empty HOME,
`.ci/run` exit 0) ended SIGNOFF OPEN for the macro and SIGNOFF PASS for the
drawn core. The macro's configuration holds 24 rows, 2 of them stretch rows.
Every row is met at every corner where it applies, except input_match at
ff_hot (-4.10 dB against -8 dB), which stands in signoff/pending with three
recorded attempts. The core's configuration has zero DRC errors, an LVS match
and its core_tuning row met at every corner.

The specification's limits are these.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst of the run
   * - Tuning (tuning_low, tuning_high)
     - covers 2.400 to 2.4835 GHz
     - 2.269 to 2.657 GHz (ss_cold)
   * - Conversion gain (conversion_gain, receive_typical)
     - at least 18 dB
     - 20.89 dB (ff_hot)
   * - S11 (input_match)
     - at most -8 dB
     - -4.10 dB (ff_hot), pending
   * - DSB noise figure (noise_figure)
     - at most 10 dB
     - 6.23 dB (ff_hot)
   * - Wake-up to ready (wake_up)
     - at most 2 us
     - 0.6865 us
   * - LO amplitude at ready (ready_amplitude, with mismatch)
     - at least 0.8 of final
     - 0.994 (tt, sample 3)
   * - Power-down current (power_down)
     - at most 2 uA
     - 1.48 uA (ff_hot)
   * - Active current (active_current, tt)
     - at most 2.6 mA
     - 1.65 mA
   * - Model agreement (model_agreement)
     - within 1.5 dB
     - 1.12 dB (ff_hot)
   * - Logic bench and reset test (logic_bench, logic_reset)
     - no failure, no unknown output
     - 0 and 0
   * - Routed sequencer (logic_setup_slack, logic_hold_slack, logic_route)
     - no negative slack, no violation
     - 16.61 ns setup, 0.131 ns hold, 0 violations
   * - Phase noise at 1 MHz, stretch (phase_noise)
     - at most -108 dBc/Hz
     - -119.1 dBc/Hz (estimate)
   * - LO leakage, stretch (lo_leakage)
     - at most -60 dBm
     - -87.4 dBm (ss_cold)

The planted faults below are patches that the sign-off applies to a copy of
the project. In the run named in section 3 each one turned its passing row or
check into a failing one.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - tests/faults/replica_fingers.patch
     - the Mcs replica drawn with four fingers instead of two (moves the
       model's Gm, stage current and receive current)
     - stage_current (op bench)
   * - tests/faults/vgp_switch_gate.patch
     - the vgp branch switch's gate on vdd instead of en
     - power_down (pd bench)
   * - tests/faults/pair_drain_strap.patch
     - the first drain finger of each pair unit left off its strap
     - LVS of the drawn core
   * - tests/faults/osc_ok_single.patch
     - the osc_ok qualification reduced to one high
     - logic_bench (seq bench)

A fifth slip, Lg written as 1.2 nH (tests/faults/gate_inductor_decimal.patch),
read S11 of -1.32 dB to -0.29 dB in a fault run of the working tree, but it is
not entered while input_match misses at ff_hot without it. It stands in
signoff/pending as a listed miss.

.. end of verification summary
