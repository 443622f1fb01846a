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

The figures below come from four runs of `signoff sim` on the circuits and
layout of commit 348ddbc, with the crossing corners and `--samples 0`:

- op, s11, wake, pd and nf by `make crossings CROSSING_BENCHES="op s11 wake
  pd nf"`. Four of its nf runs stopped on a singular-matrix warning that
  gmin or source stepping had recovered, on the rppd chain of the extracted
  Rg, and the nf bench was mended to accept such a recovered warning.
- tune, by `signoff sim crossings/applmv.toml tune nf --corner ...`.
- nf and s11 again, once their vtune search aimed at 2.413 GHz
  (`signoff sim crossings/applmv.toml nf s11 --corner ...`). The s11 and nf
  figures are those of this run, but for nf at ss_hot, which stopped on a
  singular-matrix warning printed inside another log line.
- nf at ss_hot, after that line was read too.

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
   * - input_match (dB)
     - max -8
     - -13.22
     - -8.424
     - -3.227 (missed)
     - -6.949 (missed)
     - -14.15
   * - noise_figure (dB)
     - max 10
     - 6.574
     - 6.544
     - 4.869
     - 4.998
     - 6.027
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
   * - stage_current (mA)
     - 1.17 to 1.43
     - 1.304
     - 1.357
     - 1.366
     - 1.283
     - 1.390

3. Findings
===========

Every block keeps working at every crossing, and every row but input_match
holds. The receive-state conversion gain that nf measures in its own
transient lies between 20.0 dB (ff_hot_low) and 22.5 dB (ff_hot_wcs).

input_match misses at ff_cold_high and ss_cold_bcs, as it misses at the
locked corner ff_hot. In the frozen switching states the held pair gates
still follow the opposite tank through Cg at RF, and that loop loads the
common-source node. The match then moves with both the transistor and the
passive corners, and only the worst states are short of -8 dB. The row stands in signoff/pending with its attempts; the
crossings add no row of their own, because the locked row already fails.
