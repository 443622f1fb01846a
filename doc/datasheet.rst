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

The LO starts during BIAS, about 170 ns after bias_en, because the
precharge switches cannot hold the pair gates against Cg at the LO. It is
full before WAIT begins, so ready follows the shortest path of the sequence,
22 clock cycles after the enable edge is sampled, at every corner. The
timeout comes 48 cycles after bias_en when osc_ok never qualifies.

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
.. end of verification summary
