=======================
applmv range crossings
=======================

The locked corners take slow parts cold at the lowest supply and fast parts
hot at the highest. Each block's shortest bench was also run once, outside
CI, at the crossings of the specification's ranges that those corners leave
out. The runs simulate the extracted core and the schematics of the other
blocks, as CI does.

1. Crossings
============

The five crossings are defined in crossings/applmv.toml, which adds them to
the macro's configuration.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - vdd
     - temperature
     - resistors and capacitors
   * - ss_hot
     - ss
     - 1.14 V
     - 85 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.14 V
     - 85 C
     - bcs
   * - ff_cold_high
     - ff
     - 1.32 V
     - 0 C
     - bcs
   * - ss_cold_bcs
     - ss
     - 1.14 V
     - 0 C
     - bcs
   * - ff_hot_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs

Each block is covered by its shortest bench: lmv_core and bias by op and
tune, the input network by s11, the IF filter and buffer by nf, the
rectifier, comparator and sequencer by wake, and the power-down switches of
every block by pd.

2. Figures
==========

Revision 4 (every inductor with its spiral's capacitance, Lg = 11.5 nH,
L/2 = 1.94 nH, the 3 nH tail filter and the 7 nH trap) was run at the
crossings at commit 4e63a05 by `make crossings` with op, s11 and h2, the
benches whose figures the inductor model and the cure move. The table is
the output of scripts/crossings_table.py for that run. Every row is met, and
the second harmonic is at most -69.9 dBm, worst at ff_hot_wcs with the LO at
the band's top edge, against the -63 dBm that the cure aims at.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ss_hot
     - ff_hot_low
     - ff_cold_high
     - ss_cold_bcs
     - ff_hot_wcs
   * - input_match
     - max -8
     - -14.22
     - -12.31
     - -16.73
     - -14.48
     - -13.05
   * - stage_current
     - min 1.17 max 1.43
     - 1.297
     - 1.349
     - 1.359
     - 1.276
     - 1.378
   * - lo2_leakage
     - max -60
     - -72.56
     - -72.28
     - -70.7
     - -71.85
     - -69.88

The second harmonic at each band edge, from the same h2 runs, in dBm:

.. list-table::
   :header-rows: 1

   * - LO at
     - ss_hot
     - ff_hot_low
     - ff_cold_high
     - ss_cold_bcs
     - ff_hot_wcs
   * - 2.401 GHz
     - -83.28
     - -72.28
     - -70.70
     - -71.85
     - -81.20
   * - 2.483 GHz
     - -72.56
     - -82.45
     - -80.68
     - -81.84
     - -69.88

tune, wake, pd and nf were not run at the crossings for revision 4. The
tables below are kept from the earlier runs that they name.

The circuit of revision 3 (Lg = 13.5 nH, the tail filter and the trap on the
Mcs drain, cs at 0.28 V) was run at the crossings on the working tree that
became commit 85acc5e, with `--samples 0`:

- op and s11 by `make crossings CROSSING_BENCHES="op s11 nf"`. Its nf runs
  ran beside other simulations and four of them passed their 12-minute
  time-out, so nf was run again alone.
- nf by `signoff sim crossings/applmv.toml nf --corner ...`, two at a time,
  after crossings/applmv.toml doubled every time-out for runs outside CI.
- rx once, at ff_hot_wcs, where the second harmonic is worst: it takes the
  fast corner's ripple, the largest, with the capacitor corner that moves
  the tail filter and the trap below the band. Trial rx runs of the same
  netlist with the filter at 4.72 GHz read -60.0 dBm there and -69.7 dBm at
  ss_cold_bcs.

tune, wake and pd were not run again at the crossings for revision 3. Their
rows below come from the circuit of commit 348ddbc (revision 2, Lg = 12 nH,
no cure), and are kept to show the earlier run.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ss_hot
     - ff_hot_low
     - ff_cold_high
     - ss_cold_bcs
     - ff_hot_wcs
   * - stage_current (mA)
     - 1.17 to 1.43
     - 1.299
     - 1.352
     - 1.361
     - 1.278
     - 1.380
   * - input_match (dB)
     - max -8
     - -12.59
     - -9.799
     - -12.94
     - -10.76
     - -15.40
   * - noise_figure (dB)
     - max 10
     - 6.654
     - 5.939
     - 4.388
     - 4.452
     - 5.784
   * - conversion gain, nf's own transient (dB)
     - min 18
     - 21.46
     - 22.97
     - 24.92
     - 24.43
     - 23.12
   * - conversion_gain, rx (dB)
     - min 18
     -
     -
     -
     -
     - 23.12
   * - lo2_leakage, rx (dBm)
     - max -60
     -
     -
     -
     -
     - -60.61
   * - S11 at the tone, LO running, rx (dB)
     -
     -
     -
     -
     -
     - -13.95

The rows of commit 348ddbc, not run again:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ss_hot
     - ff_hot_low
     - ff_cold_high
     - ss_cold_bcs
     - ff_hot_wcs
   * - tuning_low (GHz)
     - max 2.4
     - 2.252
     - 2.317
     - 2.238
     - 2.371
     - 2.153
   * - tuning_high (GHz)
     - min 2.4835
     - 2.646
     - 2.769
     - 2.795
     - 2.819
     - 2.619
   * - startup (us)
     - max 2.0
     - 0.258
     - 0.213
     - 0.243
     - 0.232
     - 0.252
   * - tank_voltage (V)
     - max 1.6
     - 1.273
     - 1.295
     - 1.479
     - 1.295
     - 1.465
   * - wake_up (us)
     - max 2.0
     - 0.6865
     - 0.6865
     - 0.6865
     - 0.6865
     - 0.6865
   * - ready_amplitude
     - min 0.8
     - 0.9949
     - 0.9997
     - 1.006
     - 0.9892
     - 0.9983
   * - power_down (uA)
     - max 2.0
     - 0.373
     - 1.271
     - 0.510
     - 0.355
     - 1.484

3. Findings
===========

Every block that was run keeps working at every crossing, and every row
holds. input_match, which missed at ff_cold_high and ss_cold_bcs on
revision 2, now reads -9.8 dB at worst (ff_hot_low), with the frozen states
held at RF. The second harmonic at ff_hot_wcs meets -60 dBm by 0.6 dB, the
smallest margin of any row at the crossings. The crossings add no row of
their own.
