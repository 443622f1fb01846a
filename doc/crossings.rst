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

The six crossings are defined in crossings/applmv.toml, which adds them to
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
   * - ss_cold_high
     - ss
     - 1.32 V
     - 0 C
     - wcs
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
rectifier, comparator and sequencer by wake, the power-down switches of
every block by pd, and the second-harmonic cure by h2. The receive bench
runs at the crossings with the LO at both band edges (`make band-edges`,
datasheet, section 3).

2. Figures
==========

The circuit and benches of commit c264dbb (Lg = 9.3 nH, Ct = 0.88 pF, the
common-source node at 0.23 V, the merged core keeping each finger's gate
fringe, tune's run at vdd - 0.1 V of 460 ns) were run at the crossings by
`make crossings CROSSING_BENCHES="op s11 h2 tune nf"` and by
`signoff sim crossings/applmv.toml wake pd --corner ... --samples 0`. The
table is the output of scripts/crossings_table.py for those runs.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ss_hot
     - ff_hot_low
     - ff_cold_high
     - ss_cold_high
     - ss_cold_bcs
     - ff_hot_wcs
   * - tuning_low
     - max 2.4
     - 2.23
     - 2.285
     - 2.206
     - 2.165
     - 2.332
     - 2.134
   * - tuning_high
     - min 2.4835
     - 2.606
     - 2.726
     - 2.754
     - 2.626
     - 2.77
     - 2.586
   * - startup
     - max 2.0
     - 0.2712
     - 0.2155
     - 0.2355
     - 0.2793
     - 0.2333
     - 0.2587
   * - input_match
     - max -8
     - -10.58
     - -10.44
     - -12.41
     - -12.05
     - -12.01
     - -11.57
   * - noise_figure
     - max 10
     - 7.781
     - 7.106
     - 5.332
     - 5.51
     - 5.413
     - 7.013
   * - wake_up
     - max 2.0
     - 0.6865
     - 0.6865
     - 0.6865
     - 0.6865
     - 0.6865
     - 0.6865
   * - ready_amplitude
     - min 0.8
     - 0.997
     - 0.9956
     - 0.9966
     - 1.001
     - 0.998
     - 0.9984
   * - power_down
     - max 2.0
     - 0.3645
     - 1.258
     - 0.4935
     - 0.3938
     - 0.3441
     - 1.475
   * - stage_current
     - min 1.17 max 1.43
     - 1.295
     - 1.35
     - 1.36
     - 1.31
     - 1.275
     - 1.376
   * - tank_voltage
     - max 1.6
     - 1.257
     - 1.266
     - 1.44
     - 1.435
     - 1.26
     - 1.441
   * - lo2_leakage
     - max -60
     - -66.86
     - -67.82
     - -66.42
     - -64.45
     - -67.4
     - -65.11

The conversion gain of nf's own receive run, in dB (its row is the noise
figure's, not a gated row):

.. list-table::
   :header-rows: 1

   * - ss_hot
     - ff_hot_low
     - ff_cold_high
     - ss_cold_high
     - ss_cold_bcs
     - ff_hot_wcs
   * - 20.61
     - 22.27
     - 23.57
     - 22.65
     - 23.33
     - 21.72

The second harmonic at each band edge, from the same h2 runs, in dBm:

.. list-table::
   :header-rows: 1

   * - LO at
     - ss_hot
     - ff_hot_low
     - ff_cold_high
     - ss_cold_high
     - ss_cold_bcs
     - ff_hot_wcs
   * - 2.401 GHz
     - -77.88
     - -67.82
     - -66.42
     - -76.05
     - -67.40
     - -76.49
   * - 2.483 GHz
     - -66.86
     - -77.85
     - -76.37
     - -64.45
     - -77.33
     - -65.11

3. Findings
===========

Every block keeps working at every crossing, and every row holds. The
frozen-state match reads -10.4 dB at worst (ff_hot_low), and the second
harmonic -64.4 dBm at worst (ss_cold_high, LO at the band's top edge),
within the -63 dBm that the cure aims at. The start-up row needed tune's run
at vdd - 0.1 V to last 460 ns instead of 420 ns: at ss_cold_high the LO
there settles slowest, and its amplitude windows differed by 2.3 % at
420 ns. The crossings add no row of their own.
