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
through Rg, so the pair has no loop gain at DC or at the IF. The Mcs drain
reaches the pair's sources through a tail filter that is open near the top
of the LO's second-harmonic band, and a trap on the Mcs drain shorts it near
the bottom, which keeps that harmonic off the RF pin (section 8).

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
           3 nH || 0.34 pF tail filter
                    | md --- 7 nH - 0.08 pF --- vss (trap)
     rf_in - Lg - Mcs (Cex g-s) - Ls - vss        sequencer: clk 32 MHz, one clock gate
                    ^ vg from the bias mirror      enable -> bias_en, det_en, ready, timeout

The tank, gate, degeneration and cure inductors are lumped models of stated
TopMetal2 spirals, with a Q of 12.5 at 2.4 GHz and each spiral's own
capacitance, and lie outside the drawn core. A SystemVerilog real-number model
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
     - varactor control, 0.1 V to vdd - 0.1 V, driven through 1 kohm in
       series at the pin; a source that holds vtune at RF ground lowers the
       conversion gain by several dB
   * - ibias
     - input
     - 10 uA reference current into the macro; the pin sits at about
       0.98 V at ss_cold, 0.16 V below vdd (section 3), so the source must
       comply to within 0.16 V of vdd there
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

Every bench drives vtune through 1 kohm in series at the pin. With 100 pF
from vtune to vss behind that resistor, where a loop filter's shunt
capacitor would sit, the receive bench read 16.82 dB of conversion gain at
tt against 22.57 dB without it, and the LO 6 MHz lower at the same vtune (rx
at tt on a copy of the rendered deck of the clean-clone run of commit
44961b9).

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

Minimum and maximum are over tt, ss_cold and ff_hot, from the clean-clone run of commit c1003af.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - tt
     - Max
     - Unit
     - Netlist
   * - Supply current, receiving
     - 1.582
     - 1.651
     - 1.734
     - mA
     - extracted core, schematic others
   * - Stage current, receiving
     - 1.272
     - 1.319
     - 1.383
     - mA
     - extracted core, schematic others
   * - ibias pin below vdd, receiving
     - 0.1623
     - 0.3397
     - 0.5938
     - V
     - extracted core, schematic others
   * - Supply and reference current, power-down
     - 0.344
     - 0.384
     - 1.474
     - uA
     - extracted core, schematic others, sequencer as kit cells
   * - LO at vtune = 0.1 V
     - 2.209
     - 2.235
     - 2.244
     - GHz
     - extracted core, schematic others
   * - LO at vtune = vdd - 0.1 V
     - 2.618
     - 2.68
     - 2.728
     - GHz
     - extracted core, schematic others
   * - LO in the receive runs
     - 2.441
     - 2.446
     - 2.451
     - GHz
     - extracted core, schematic others
   * - vtune for that LO
     - 0.3808
     - 0.4009
     - 0.5055
     - V
     - extracted core, schematic others
   * - Oscillator start-up from power-down
     - 0.2249
     - 0.2514
     - 0.2785
     - us
     - extracted core, schematic others
   * - Conversion gain, 2 MHz IF
     - 21.44
     - 22.57
     - 22.91
     - dB
     - extracted core, schematic others
   * - IF of a tone at LO + 2 MHz
     - 1.977
     - 2.005
     - 2.011
     - MHz
     - extracted core, schematic others
   * - DSB noise figure (estimate)
     - 5.982
     - 5.982
     - 6.914
     - dB
     - extracted core, schematic others
   * - S11, worse frozen state, 2.400 to 2.4835 GHz
     - -12.25
     - -12.25
     - -11.32
     - dB
     - extracted core, schematic others
   * - LO leakage at rf_in
     - -82.94
     - -80.81
     - -79.91
     - dBm
     - extracted core, schematic others
   * - S11 at the tone, LO running
     - -14.99
     - -14.07
     - -13.65
     - dB
     - extracted core, schematic others
   * - LO second harmonic at rf_in, LO at 2.401 GHz
     - -83.8
     - -83.8
     - -67.06
     - dBm
     - extracted core, schematic others
   * - LO second harmonic at rf_in, LO at 2.483 GHz
     - -81.47
     - -81.47
     - -65.82
     - dBm
     - extracted core, schematic others
   * - Phase noise at 1 MHz (Leeson estimate)
     - -119.2
     - -118.9
     - -118.4
     - dBc/Hz
     - extracted core, schematic others
   * - Loaded tank Q
     - 9.232
     - 9.242
     - 9.365
     - 
     - extracted core, schematic others
   * - Wake-up, enable to ready
     - 0.6865
     - 0.6865
     - 0.6865
     - us
     - extracted core, schematic others, RTL in d_cosim
   * - LO amplitude at ready over final
     - 0.9976
     - 1.002
     - 1.002
     - 
     - extracted core, schematic others, RTL in d_cosim
   * - Largest tank-device voltage, start-up
     - 1.255
     - 1.32
     - 1.445
     - V
     - extracted core, schematic others
   * - Largest tank-device voltage, receiving
     - 1.114
     - 1.12
     - 1.258
     - V
     - extracted core, schematic others
   * - Model conversion gain
     - 21.42
     - 22.64
     - 23.08
     - dB
     - model
   * - Model gain error against transistors
     - 0.01497
     - 0.1028
     - 0.1785
     - dB
     - model and extracted core
   * - Model Gm (running stage, drains at IF ground)
     - 57.54
     - 64.35
     - 71.17
     - mS
     - extracted core, schematic others
   * - Model IF load per side, LO running
     - 366.2
     - 385
     - 385
     - ohm
     - extracted core, schematic others
   * - Model IF pole
     - 9.958
     - 11.95
     - 14.51
     - MHz
     - extracted core, schematic others
   * - Model LO amplitude, t1 - t2 peak
     - 0.5626
     - 0.5814
     - 0.597
     - V
     - extracted core, schematic others
   * - Model start-up time constant
     - 35.77
     - 39.91
     - 52.65
     - ns
     - extracted core, schematic others
   * - Model detector threshold, t1 - t2 peak
     - 0.1142
     - 0.129
     - 0.1511
     - V
     - schematic
   * - Core alone, band covered beyond 2.400 to 2.4835 GHz
     - 144.9
     - 154.5
     - 180.6
     - MHz
     - extracted core

.. end of characteristics table

The conversion gain falls towards the band's top edge, because the running
receiver's input resonates near the bottom of the band. `make band-edges`
ran the receive bench on the circuit of commit c264dbb at every corner and
at the crossings of doc/crossings.rst, with the LO just below 2.400 GHz and
just above 2.4835 GHz. The gain was at least 19.36 dB, at ss_hot with the
LO at 2.491 GHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - LO, low edge (GHz)
     - Gain (dB)
     - LO, high edge (GHz)
     - Gain (dB)
     - S11 at the tone, high edge (dB)
   * - tt
     - 2.3890
     - 23.50
     - 2.4956
     - 21.57
     - -12.3
   * - ss_cold
     - 2.3856
     - 22.73
     - 2.4950
     - 20.05
     - -12.0
   * - ff_hot
     - 2.3880
     - 23.40
     - 2.5023
     - 22.19
     - -13.6
   * - ss_hot
     - 2.3804
     - 21.80
     - 2.4913
     - 19.36
     - -13.6
   * - ff_hot_low
     - 2.3848
     - 22.85
     - 2.4999
     - 21.46
     - -14.3
   * - ff_cold_high
     - 2.3955
     - 24.44
     - 2.5035
     - 22.78
     - -11.9
   * - ss_cold_high
     - 2.3883
     - 23.76
     - 2.4981
     - 21.65
     - -10.7
   * - ss_cold_bcs
     - 2.3952
     - 24.15
     - 2.5097
     - 22.51
     - -13.1
   * - ff_hot_wcs
     - 2.3782
     - 22.80
     - 2.4917
     - 20.59
     - -11.7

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

The LO starts during BIAS, 135 ns to 211 ns after bias_en (the model
bench's t_delay over the corners in the run named in section 3), because the precharge switches cannot
hold the pair gates against Cg at the LO. Its amplitude is nearly full
when WAIT begins, so ready follows the shortest path of the sequence,
0.6865 us or about 22 clock cycles after enable, at every corner. The LO
frequency is still settling when ready rises: after the precharge opens,
the pair gates relax through Rg and Cg (1.5 us), so the LO moves for
several microseconds after ready. The receive figures of section 3 are
taken from the receive operating point. The timeout comes 48 cycles after
bias_en when osc_ok never qualifies.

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

   S11 across the band in both frozen switching states at each corner, with
   the pair gates held at DC and at RF, and the match at the tone with the LO
   running from the receive run at each corner (points).

.. figure:: lo2.png

   The LO's second harmonic at rf_in at each corner from the h2 bench, with
   the LO at 2.401 GHz and at 2.483 GHz, against the frequency at which the
   cure network sees the harmonic at the 5 ps step (4.80 to 4.97 GHz
   shaded). lo2_leakage is the higher point of each corner, against the
   row's -60 dBm (solid) and the cure's -63 dBm aim (dashed). Only the two
   band edges are run.

.. figure:: nf_breakdown.png

   Noise factor of the worse frozen state at each corner: source and
   transconductor (RF part), the IF part (RL, pair flicker, filter and
   buffer) and the gate network.

.. figure:: gain_power.png

   Conversion gain against RF power from the real-number model with the
   model bench's tt parameters, and the transistor points of the receive
   bench at tt. The model limits the RF current to the stage current, which
   sets its compression, and it has no LO pulling.

.. model sweep table: recorded from make model-sweep

The record of `make model-sweep` on the tt parameters of the run named in section 3 is below. All 31 powers from -70 dBm to -10 dBm in 2 dB steps ran, and none failed. The gain falls by 1 dB near -27 dBm at the pin. This compression comes from the model's limit of the RF current to the stage current alone.

.. list-table::
   :header-rows: 1

   * - RF power (dBm)
     - Model conversion gain (dB)
   * - -70
     - 22.64
   * - -50
     - 22.64
   * - -40
     - 22.59
   * - -30
     - 22.15
   * - -28
     - 21.88
   * - -26
     - 21.49
   * - -24
     - 20.91
   * - -22
     - 20.12
   * - -20
     - 19.08
   * - -16
     - 16.25
   * - -10
     - 10.82

.. end of model sweep table

A strong tone pulls the free-running LO, which the model does not show. The
record below is `make large-signal` (rx at tt with the tone at -45, -40,
-35, -30 and -25 dBm) on the circuit of commit c264dbb, beside the -50 dBm
point of the run named in section 3. The LO shift is that of the last 100
LO cycles of each run against the count before the tone.

.. list-table::
   :header-rows: 1

   * - Tone at the pin (dBm)
     - Conversion gain (dB)
     - IF (MHz)
     - LO shift (ppm)
   * - -50
     - 22.57
     - 2.005
     - -4
   * - -45
     - 22.58
     - 2.028
     - -8
   * - -40
     - 22.61
     - 2.099
     - -24
   * - -35
     - 22.70
     - 2.316
     - -40
   * - -30
     - 22.78
     - 2.963
     - -116
   * - -25
     - 22.23
     - 5.054
     - -2025

The IF stays within 10 % of 2 MHz up to -40 dBm, and the gain within 0.4 dB
of its -50 dBm value up to -25 dBm. At -35 dBm the tone pulls the IF to
2.3 MHz, and at -25 dBm the IF lies at 5.1 MHz.

6. Layout
=========

The core (pair, Mcs, varactors, RL, Ccpl, Cex, tank capacitors, Cg, Rg and
the precharge switches, with the Mcs drain md and the pair sources cs as
ports of their own for the tail filter) is drawn by layout/lmv_core.tcl in Magic from the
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
`.ci/run` exit 0) ended SIGNOFF PASS for the macro and for the drawn core.
The macro's configuration holds 25 rows, 2 of them stretch rows, and every
row is met at every corner where it applies. The core's configuration has
zero DRC errors, an LVS match, and its core_tuning and merge_match rows met
at every corner.

The specification's limits are these.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst of the run
   * - Tuning (tuning_low, tuning_high)
     - covers 2.400 to 2.4835 GHz
     - 2.244 to 2.618 GHz (ss_cold)
   * - Conversion gain (conversion_gain, receive_typical)
     - at least 18 dB
     - 21.44 dB (ss_cold)
   * - S11 (input_match)
     - at most -8 dB
     - -11.32 dB (ss_cold)
   * - DSB noise figure (noise_figure)
     - at most 10 dB
     - 6.91 dB (ff_hot)
   * - Wake-up to ready (wake_up)
     - at most 2 us
     - 0.6865 us
   * - LO amplitude at ready (ready_amplitude, with mismatch)
     - at least 0.8 of final
     - 0.996 (tt, mismatch samples)
   * - Power-down current (power_down)
     - at most 2 uA
     - 1.47 uA (ff_hot)
   * - Active current (active_current, tt)
     - at most 2.6 mA
     - 1.65 mA
   * - Model agreement (model_agreement)
     - within 1.5 dB
     - 0.18 dB (ff_hot)
   * - Logic bench and reset test (logic_bench, logic_reset)
     - no failure, no unknown output
     - 0 and 0
   * - Routed sequencer (logic_setup_slack, logic_hold_slack, logic_route)
     - no negative slack, no violation
     - 16.61 ns setup, 0.131 ns hold, 0 violations
   * - Phase noise at 1 MHz, stretch (phase_noise)
     - at most -108 dBc/Hz
     - -118.4 dBc/Hz (ff_hot, estimate)
   * - LO leakage, stretch (lo_leakage)
     - at most -60 dBm
     - -79.9 dBm (ff_hot)

The project's own rows are these.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst of the run
   * - Stage current (stage_current)
     - 1.17 to 1.43 mA
     - 1.272 mA (ss_cold) to 1.383 mA (ff_hot)
   * - Tank-device voltage (tank_voltage, tank_voltage_receive)
     - at most 1.6 V
     - 1.445 V (ff_hot, start-up)
   * - LO second harmonic at rf_in, LO at both band edges (lo2_leakage)
     - at most -60 dBm
     - -65.82 dBm (ss_cold, LO at 2.483 GHz)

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
   * - tests/faults/gate_inductor_decimal.patch
     - Lg written as 0.93 nH instead of 9.3 nH
     - input_match (s11 bench)
   * - tests/faults/pair_drain_strap.patch
     - the first drain finger of each pair unit left off its strap
     - LVS of the drawn core
   * - tests/faults/osc_ok_single.patch
     - the osc_ok qualification reduced to one high
     - logic_bench (seq bench)

The start-up row can fail. tune reads the LO amplitude over the last 10 ns
of each run and over 10 ns that end 60 ns earlier, and gives a start time
only when the two agree within 2 %. In a trial, tests/cases/slow_start.patch
was applied to a copy at commit d32059b: it draws the replica's RF short in
the bias block at about 15 pF instead of 0.3 pF, so the stage current and the
LO are still rising when the runs end. tune at tt read the two windows at
0.2588 V and 0.4046 V (vtune = 0.1 V) and 0.2846 V and 0.6139 V
(vdd - 0.1 V), printed both frequencies and no start time, and the sign-off
command reported the startup row as not measured while the other tuning rows
were met. With 20 pF to 29 pF the LO started too late to be counted over 100
cycles, and tune printed no figure at all.

.. end of verification summary

8. Second-harmonic cure
=======================

The pair's sources follow the higher gate, so the common-source node cs
carries a ripple at twice the LO, which reaches the RF pin through the Cgd of
Mcs, Cblk and Lg. A tail filter of 3 nH in parallel with 0.34 pF between the
Mcs drain md and cs is open near 4.94 GHz, with its coil's own 11 fF across
it, and passes the RF current. A trap of 7 nH in series with 0.08 pF from md
to vss shorts md near 4.80 GHz, with its coil's own capacitance and the
node's wire load. cs itself stays free at twice the LO. Both inductors are
lumped spiral models outside the drawn core, and both capacitors are cap_cmim
in applmv_front.

Every inductor of the macro carries the capacitance of a stated octagonal
spiral on TopMetal2 with its underpass on TopMetal1, across the coil and from
each end to the substrate, taken from the PDK's layer stack (permittivity
4.1, 2.8 um from TopMetal1 to TopMetal2, TopMetal2 11.23 um above the
substrate). Each spiral is about the narrowest whose metal loss at 2.4 GHz
stays under 80 % of the series resistance that sets Q = 12.5, and its
inductance by Mohan's current-sheet expression matches its value within
1 %. The spirals are listed below.

.. list-table::
   :header-rows: 1

   * - Coil
     - Inductance
     - Turns, width, outer diameter
     - Across the coil
     - Each end to substrate
     - Self-resonance, one end grounded
   * - Lg
     - 9.3 nH
     - 5, 10 um, 302 um
     - 6.5 fF
     - 65.2 fF
     - 6.16 GHz
   * - Ls
     - 1 nH
     - 2, 29 um, 247 um
     - 21.8 fF
     - 58.1 fF
     - 17.8 GHz
   * - Tank, each half
     - 1.94 nH
     - 3, 21 um, 243 um
     - 17.2 fF
     - 59.3 fF
     - 13.1 GHz
   * - Tail filter
     - 3 nH
     - 3, 17 um, 276 um
     - 11.2 fF
     - 60.3 fF
     - 10.9 GHz
   * - Trap
     - 7 nH
     - 4, 12 um, 321 um
     - 7.5 fF
     - 68.6 fF
     - 6.9 GHz

The coils' capacitance and the fingers' gate fringe lower the input
resonance and the band, so Lg is 9.3 nH and each tank half 1.94 nH. The
cures below were compared by the h2, nf and s11 benches on the extracted
core, in copies of the circuit of commit c264dbb with only the cure lines
changed. Each h2 cell gives the harmonic with the LO at 2.401 GHz and at
2.483 GHz, and each other cell gives tt, ss_cold and ff_hot. The gain is that
of the nf bench's short receive run. "No figure" marks an h2 run whose LO
missed its band edge (doc/failures.rst, 25).

.. list-table::
   :header-rows: 1

   * - Figure
     - Revision-3 cure (2 nH || 0.55 pF, 10 nH + 0.10 pF)
     - Low-impedance trap (3 nH || 0.34 pF, 2 nH + 0.47 pF)
     - 3 nH || 0.34 pF, 10 nH + 21 fF
     - Chosen (3 nH || 0.34 pF, 7 nH + 0.08 pF)
   * - h2 at tt (dBm)
     - -59.5, -52.9
     - -94.4, -92.1
     - -74.4, -84.5
     - -83.8, -81.5
   * - h2 at ss_cold (dBm)
     - -51.8, -49.4
     - no figure
     - -82.2, -68.5
     - -77.0, -65.8
   * - h2 at ff_hot (dBm)
     - -56.6, -61.6
     - -77.7, -88.2
     - -60.6, -67.6
     - -67.1, -77.0
   * - h2 at ff_hot_wcs (dBm)
     - -51.2, -48.5
     - -87.5, -77.0
     - -81.7, -67.7
     - -76.5, -65.1
   * - Conversion gain (dB)
     - 21.54, 20.23, 21.67
     - 18.09, 17.42, 18.20
     - 23.42, 22.24, 23.73
     - 22.53, 21.43, 22.84
   * - DSB noise figure (dB)
     - 6.52, 7.01, 7.41
     - 8.19, 8.64, 8.91
     - 5.73, 5.83, 6.70
     - 5.98, 6.14, 6.91
   * - S11, worse frozen state (dB)
     - -13.27, -13.29, -12.12
     - -19.94, -17.88, -17.18
     - -11.33, -10.75, -10.65
     - -12.25, -11.32, -11.61
   * - Coils added, MIM added
     - 246 um and 314 um coils, 430 um2
     - 276 um and 246 um coils, 534 um2
     - 276 um and 314 um coils, 236 um2
     - 276 um and 321 um coils, 272 um2

The chosen column comes from the run named in section 3, and its
ff_hot_wcs cell from the crossings run of doc/crossings.rst. The revision-3
cure, tuned on coils without their own capacitance, misses -60 dBm at every
corner. The low-impedance trap far below its coil's self-resonance cuts the
harmonic deepest, but below resonance it is a capacitor of about 0.5 pF at
md at the RF, which takes RF current from the running mixer, and the gain
falls under 18 dB at ss_cold. The 10 nH trap with a small capacitor keeps
the most gain, but leaves the harmonic at -60.6 dBm at ff_hot, against the
cure's -63 dBm aim. The chosen cure places the trap at the bottom of the
band and the filter's wider notch at the top, keeps the trap's capacitance
at md small, and reaches -64.4 dBm at the worst crossing (ss_cold_high) for
about 0.9 dB of gain against the 21 fF trap.
