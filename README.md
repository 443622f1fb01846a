# applmv

applmv is a 2.4 GHz low-IF receive front-end hard macro for a wireless microcontroller on IHP SG13G2. One current-reuse stage is LNA, mixer and VCO at once: an NMOS cross-coupled VCO, whose tank halves reach the pair drains through RL in parallel with Ccpl, is itself a single-balanced mixer, and its tail is an inductively degenerated transconductor with a gate-source Cex for power-constrained simultaneous noise and input matching. Each pair gate is driven from the opposite tank node through a 5 pF Cg and biased at vgp through a 300 kohm Rg, so the pair has no loop gain at DC or at the IF. The gate bias is referred to vss while the drains sit at vdd less the RL drop, so the on device's margin shrinks with the supply, and at ss_cold (1.14 V) it is in triode at the LO peaks (doc/failures.rst, 22). A precharge switch across each Rg is closed during the sequencer's bias step. The Mcs drain md reaches the pair's sources cs through a tail filter (3 nH parallel 0.34 pF, open near 4.94 GHz), and a trap from md to vss (7 nH series 0.08 pF, near 4.80 GHz) shorts md at the bottom of the harmonic's band, so the ripple that the pair's sources carry at twice the LO does not reach the RF pin through Mcs, while cs stays free to follow the higher gate. Every inductor is a lumped model of a stated spiral on TopMetal2 with its series loss for a Q of 12.5 at 2.4 GHz and the spiral's own capacitance across the coil and to the substrate. PMOS accumulation varactors tune the tank. The IF is taken at the drains, low-pass filtered by rppd and cap_cmim and buffered by NMOS source followers into the ADC's 1 pF per side. A wide-swing cascode mirror from a 10 uA reference biases the stage, with Mcs as the mirrored device and the pair as its cascode, a source-coupled rectifier and a dynamic comparator raise osc_ok, and a SystemVerilog sequencer turns enable into bias release, a qualified osc_ok, a settling count and ready, or timeout.

```
             vdd (centre tap)
               |
   t1 o===[ L/2 | L/2 ]===o t2 ----------> rectifier -> comparator -> osc_ok
      |  Cvar         Cvar |                (vrect vs vref)     ^ clk gated by det_en
  RL||Ccpl            RL||Ccpl
      |                    |        gates: M1 <- Cg <- t2, M2 <- Cg <- t1, Rg to vgp
     d1                   d2 ----> if_filter -> if_buffer -> if_p, if_n (1 pF each)
      M1 \_____ cs ______/ M2
                |
       3 nH || 0.34 pF tail filter
                | md --- 7 nH - 0.08 pF --- vss (trap)
 rf_in - Lg - Mcs (Cex g-s) - Ls - vss        sequencer: clk (32 MHz, one clock gate),
                ^ vg from bias mirror          enable -> bias_en, det_en, ready, timeout
```

## 1. Results

The table below gives each row of the specification and of the project at each corner, from `make test` (`signoff run` on both configurations) in a clean clone of commit c1003af with an empty HOME. Every analog bench simulates the drawn core as its extraction beside the schematics of the other blocks, and every inductor as the lumped model of its spiral with the spiral's own capacitance. The extraction is Magic's netlist with each set of parallel fingers written as one finger with m set to their count, which the core configuration's merge_match row holds to Magic's netlist of every finger. model_agreement compares the real-number model, run in Icarus on parameters from block simulations at the same corner, with the transistors' own receive transient. The logic rows come from the model and the RTL in Icarus and from the routed sequencer, at one corner. Samples are the five fixed-seed mismatch runs at tt. A blank cell is a corner that the row does not cover. The run ended SIGNOFF PASS for the macro and for the core, the fault check caught each of the five planted faults, and every row is met. The thinnest margins are the tank voltage at ff_hot (1.445 V against 1.6 V), the frozen-state match at ss_cold (-11.3 dB against -8 dB) and, outside CI, the gain with the LO at the band's top edge at ss_hot (19.36 dB against 18 dB).

The start-up row is given only where tune has shown the LO settled: the amplitude over the last 10 ns of each run and over 10 ns ending 60 ns earlier agreed within 1.1 %, 1.8 % and 0.4 % at tt, ss_cold and ff_hot (worse of the two runs). The second harmonic is read by h2 with the LO at 2.401 GHz and at 2.483 GHz: -83.8 and -81.5 dBm at tt, -77.0 and -65.8 dBm at ss_cold, -67.1 and -77.0 dBm at ff_hot. At the six crossings it was at most -64.4 dBm (ss_cold_high, doc/crossings.rst).

The conversion gain falls towards the band's top edge, because the running receiver's input resonates near the bottom of the band. `make band-edges` on the circuit of commit c264dbb read at least 19.36 dB over the three corners and the six crossings with the LO just outside each band edge, at ss_hot with the LO at 2.491 GHz (datasheet, section 3).

op also prints how far the ibias pin sits below vdd in the receive state: 0.340, 0.162 and 0.594 V at tt, ss_cold and ff_hot, and 0.226 V at ss_hot and 0.162 V at ss_cold_bcs (`signoff sim` of op on the crossings' configuration, on the circuit of commit c1003af). The pin table's compliance for the 10 uA source comes from the ss_cold figure.

The drawn core's own rows read in the same run: core_tuning (core.band_cover_mhz, at least 0 MHz) 154.5 MHz, 144.9 MHz and 180.6 MHz at tt, ss_cold and ff_hot, and merge_match (merge.s11_error_db, at most 0.1 dB) 2.6e-7 dB at worst, with zero DRC errors and an LVS match. The core alone tunes from 2.246 GHz to 2.699 GHz at tt.

The receive bench also prints the match at the tone with the LO running (s11_rx_db, from the pin's complex amplitude against the source's EMF at the tone frequency read back from the source), which gates nothing: -14.1 dB, -13.7 dB and -15.0 dB at tt, ss_cold and ff_hot.

<!-- results table: written by scripts/results_table.py -->
| row | figure (bench.name) | limit | unit | tt | ss_cold | ff_hot | samples | netlist |
|---|---|---|---|---|---|---|---|---|
| tuning_low | tune.f_low_ghz | max 2.4 | GHz | 2.235 | 2.244 | 2.209 |  | extracted core, schematic others |
| tuning_high | tune.f_high_ghz | min 2.4835 | GHz | 2.68 | 2.618 | 2.728 |  | extracted core, schematic others |
| startup | tune.t_start_us | max 2.0 | us | 0.2514 | 0.2785 | 0.2249 |  | extracted core, schematic others |
| receive_typical | rx.gain_db | min 18 | dB | 22.57 |  |  |  | extracted core, schematic others |
| receive | rx.if_mhz | min 1.9 max 2.1 | MHz | 2.005 | 1.977 | 2.011 |  | extracted core, schematic others |
| conversion_gain | rx.gain_db | min 18 | dB | 22.57 | 21.44 | 22.91 |  | extracted core, schematic others |
| input_match | s11.s11_db | max -8 | dB | -12.25 | -11.32 | -11.61 |  | extracted core, schematic others |
| noise_figure | nf.nf_dsb_db | max 10 | dB | 5.982 | 6.144 | 6.914 |  | extracted core, schematic others |
| active_current | rx.idd_ma | max 2.6 | mA | 1.651 |  |  |  | extracted core, schematic others |
| lo_leakage (stretch) | rx.lo_leak_dbm | max -60 | dBm | -80.81 | -82.94 | -79.91 |  | extracted core, schematic others |
| wake_up | wake.t_ready_us | max 2.0 | us | 0.6865 | 0.6865 | 0.6865 |  | extracted core, schematic others |
| ready_amplitude | wake.ready_amplitude | min 0.8 |  | 1.002 | 0.9976 | 0.998 |  | extracted core, schematic others |
| ready_amplitude_mismatch | wake.ready_amplitude | min 0.8 |  |  |  |  | 0.9958 to 1.005 | extracted core, schematic others |
| power_down | pd.idd_ua | max 2.0 | uA | 0.384 | 0.344 | 1.474 |  | extracted core, schematic others |
| model_agreement | model.gain_error_db | max 1.5 | dB | 0.1028 | 0.01497 | 0.1785 |  | model, against the extracted core |
| phase_noise (stretch) | pn.pn_1mhz_dbchz | max -108 | dBc/Hz | -118.9 | -119.2 | -118.4 |  | extracted core, schematic others |
| logic_bench | seq.failures | max 0 |  | 0 |  |  |  | RTL and model in Icarus |
| logic_reset | seq.unknown_outputs | max 0 |  | 0 |  |  |  | RTL and model in Icarus |
| logic_setup_slack | flow.setup_slack_ns | min 0 | ns | 16.61 |  |  |  | routed sequencer, OpenROAD |
| logic_hold_slack | flow.hold_slack_ns | min 0 | ns | 0.131 |  |  |  | routed sequencer, OpenROAD |
| logic_route | flow.route_violations | max 0 |  | 0 |  |  |  | routed sequencer, OpenROAD |
| stage_current | op.stage_ma | min 1.17 max 1.43 | mA | 1.319 | 1.272 | 1.383 |  | extracted core, schematic others |
| tank_voltage | tune.vmax_v | max 1.6 | V | 1.32 | 1.255 | 1.445 |  | extracted core, schematic others |
| tank_voltage_receive | rx.vmax_v | max 1.6 | V | 1.12 | 1.114 | 1.258 |  | extracted core, schematic others |
| lo2_leakage | h2.lo2_leak_dbm | max -60 | dBm | -81.47 | -65.82 | -67.06 |  | extracted core, schematic others |
<!-- end of results table -->

### CI time

CI time is counted in Y, the CPU time of the receive bench rx at tt of commit 0fb3af7 on the same machine. `make rx` in a checkout of that commit took 4.6 minutes of one core on the 8-core machine of the runs here (5.4 minutes on the machine of the revision-4 runs), and `make test` passes that figure to scripts/bench_times.py (YARDSTICK in the Makefile), which prints every run of both configurations and of the planted faults in minutes and in Y. The budget of the architecture's CI-time section is 12 Y for the whole, and 1.2 Y for any run.

The clean-clone run of commit c1003af took 8.8 minutes of wall time on 8 cores, from the clone to the end of the CI log. Its runs took 48.5 minutes, which scripts/bench_times.py with the yardstick of 4.6 minutes printed as 10.55 Y for the whole, within the 12 Y budget, and 0.71 Y for the longest run, rx at ss_cold.

| bench | runs | Y per run | Y, c1003af | Y, 0fb3af7 |
|---|---|---|---|---|
| rx | 3 | 0.68 to 0.71 | 2.07 | 3.0 |
| wake | 3 + 5 samples | 0.23 to 0.30 | 2.07 | 2.9 |
| model | 3 | 0.61 to 0.64 | 1.89 | 2.4 |
| tune | 3 | 0.25 to 0.31 | 0.83 | 2.4 |
| h2 | 3 | 0.26 to 0.28 | 0.80 | |
| nf | 3 | 0.23 to 0.27 | 0.76 | 1.1 |
| five faults (s11, seq, op, pd, LVS) | 10 | 0 to 0.15 | 0.64 | 0.9 |
| pd | 3 | 0.10 to 0.12 | 0.34 | 0.9 |
| core (extracted) | 3 | 0.10 to 0.12 | 0.33 | 0.9 with DRC, LVS, extraction |
| flow | 1 | 0.25 | 0.25 | |
| pn | 3 | 0.07 | 0.21 | |
| s11, op, seq | 7 | 0 to 0.07 | 0.19 | |
| merge | 3 | 0.05 to 0.06 | 0.16 | |
| total | | | 10.55 | 15.6 |

The column of commit 0fb3af7 is the architecture's account of that commit's run. Each step or length below was chosen by reading its figures against a finer or longer run, and the comparison stands in a comment beside it. The comparisons are `signoff sim` runs of one bench at one corner. Those of nf, of the model bench's windows and of tune's length at vdd - 0.1 V were run on the circuit of commit c264dbb. The others were run on the netlist of commit 0fb3af7 (tune's step, pd's length, wake) and on that of revision 4 before the present circuit (core, rx, h2, the model bench's step), whose merged core lacked most of its gate fringe (doc/failures.rst, 26), and were not run again. pd's trtol was compared by re-running the decks of the clean-clone run of commit c531d10 by hand with the option added.

| bench | change | figures against the finer or longer run |
|---|---|---|
| tune | 18 ps instead of 5 ps, 450 ns and 460 ns with the settling proof | f_low and f_high within 0.083 % of a 2 ps run at tt and within 0.081 % of 5 ps runs at ss_cold and ff_hot; at vdd - 0.1 V the amplitude at ss_cold_high 0.4 % under that of a 1.5 us run |
| core | 18 ps with trtol = 1000 instead of 5 ps | 2271.0 and 2738.0 MHz against 2269.7 and 2738.7 MHz at tt |
| rx | 25 ps instead of 20 ps | gain 0.03 dB and 0.05 dB lower at tt and ss_cold, S11 at the tone within 0.06 dB |
| h2 | two 125 ns runs at 5 ps | within 0.07 dB of 150 ns runs at tt, ss_cold and ff_hot |
| model | receive runs of one IF cycle from 200 ns, tone at 150 ns, 25 ps | transistor gain within 0.014 dB and Gm within 0.16 % of two IF cycles from 400 ns at tt and ss_cold; gain_error_db 0.085 and 0.025 dB against 0.105 and 0.046 dB at 20 ps (tt, ss_cold) |
| nf | receive run of one IF cycle from 200 ns, tone at 150 ns | nf_dsb_db within 0.003 dB and the gain within 0.008 dB of two IF cycles from 400 ns at tt and ss_cold |
| wake | four clock cycles after each ready instead of sixteen, first enable at 37.5 ns | t_ready_us unchanged, ready_amplitude within 0.3 % at tt and ss_cold |
| pd | 286.25 ns, mean over the 8 cycles after the first clock edge, trtol = 20 | idd_ua within 0.6 % of the 500 ns run at tt and ff_hot, and with trtol = 20 within 1.4 % of the default trtol |

Trials that were rejected: wake at 70 ps and 80 ps (ready_amplitude moved by up to 8 % at ss_cold), rx at 30 ps (gain 0.07 dB and 0.12 dB low at tt and ss_cold), nf at 25 ps (the IF at ss_cold at 1.84 MHz, 2 % from the lowest its window holds), pd with trapezoidal integration (slower), and the nf and model receive runs with the tone at 100 ns and the window from 150 ns (at ss_cold the LO still rose by about 0.2 MHz after its count, and the IF fell to 1.72 MHz and 1.78 MHz, outside the windows' hold, in `signoff sim` runs of the model bench and nf on the re-centred circuit before the windows moved).

### Open items

signoff/pending holds the items below, as CI prints them.

| key | item |
|---|---|
| drawn_blocks | the bias, the IF path and the detector are still schematics, to be drawn with a row each as the architecture's layout section plans (design review R17) |
| quadrature_version | the quadrature version (two cores on one tank) is not built yet; its locked limits are copied and have no configuration |
| seq_gds_fill | the routed sequencer's GDS has no metal fill, so the stock flow's DRC reports 15 density and fill items |
| tool_netlist_label | signoff prints the applmv rows as "on the schematic" although the core is simulated as its extraction |

## 2. Commands

The tools that the project needs are on the machine image: ngspice 45, Icarus Verilog, Yosys, Magic, KLayout's Python module and the sign-off command `signoff`, with the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk`). Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

The receiver at the typical corner, printing its conversion gain (about 3 minutes of one core on the machine of the runs below):

```
make rx
```

`make rx CORNER=ss_cold` runs another corner, and `make sim BENCH=tune CORNER=ff_hot` any bench. A corner or bench that the configuration does not hold stops with an error that lists the valid names.

`make layout` builds the core in Magic (build/layout/lmv_core.gds), extracts it through `signoff extract` (build/layout/extracted/lmv_core.spice) and writes each set of parallel fingers as one finger with m set to their count into the netlist that the benches simulate (build/layout/lmv_core.spice). `make layout-png` redraws doc/lmv_core_layout.png from that GDS.

The tests: the sequencer's Icarus tests, the Python tests of the measurement code, then `signoff run` on each configuration in `signoff/` (the macro and the drawn core), then the pending list:

```
make test
```

`.ci/run` installs the Python packages and runs the same command. `make crossings` runs op, s11 and h2 at the crossings of the ranges, outside CI (doc/crossings.rst), and `make crossings CROSSING_BENCHES="tune wake pd nf"` runs the others. `make band-edges` runs the receive bench at every corner and crossing with the LO just below 2.400 GHz and just above 2.4835 GHz, outside CI, and writes its gain, IF, LO and match at the tone to build/band_edges/band_edges.csv. It fails unless every corner has a run at each edge. `make large-signal` runs the receive bench at tt with the tone at -45 dBm to -25 dBm, outside CI, and writes its gain, IF and LO shift to build/large_signal/large_signal.csv (the datasheet's large-signal record).

`make flow` runs the kit's stock OpenROAD flow on the sequencer (flow/run.sh) and prints its setup and hold slack and its route violations. `make model-sweep` runs the real-number model over RF power with the parameters that the model bench wrote at tt in the last `signoff run` (build/signoff/applmv/spec/model/tt/model.params), and `make datasheet-plots` redraws the datasheet's curves from that run, the sweep and the large-signal record (it needs matplotlib, which CI does not use). `scripts/datasheet_table.py` rewrites the datasheet's table of characteristics from the same run.

## 3. Blocks and pins

Each block is one SPICE subcircuit in `spice/`, and the sequencer is `rtl/applmv_seq.sv`.

| block | file | contents |
|---|---|---|
| lmv_core | spice/lmv_core.spice, layout/lmv_core.tcl | pair, transconductor, varactors, RL, Ccpl, Cex, tank capacitors, Cg, Rg, precharge switches; the Mcs drain md and the pair sources cs are ports of their own; drawn in Magic |
| inductor | spice/inductor.spice | lumped spiral inductor: series loss for Q = 12.5 at 2.4 GHz, the capacitance of its TopMetal2 spiral across the coil and from each end to the substrate (ports a, b, sub) |
| if_filter | spice/if_filter.spice | differential rppd and cap_cmim low-pass |
| if_buffer | spice/if_buffer.spice | NMOS followers with mirror loads and off switches |
| bias | spice/bias.spice | reference mirror, stage replica, Mcs gate feed, vgp, branch biases, power-down switches |
| rectifier | spice/rectifier.spice | source-coupled pair AC-coupled to t1, t2 and an offset replica |
| comparator | spice/comparator.spice | dynamic latch with an SR output latch cleared while disabled |
| applmv_front | spice/applmv_front.spice | the analog blocks and inductors, Cblk, the tail filter and the trap, sequencer pins and test taps exposed |
| applmv | spice/applmv.spice | applmv_front and the sequencer |
| applmv_seq | rtl/applmv_seq.sv | wake-up sequencer |
| applmv_model | model/applmv_model.sv | real-number model around the sequencer RTL |

The macro has the pins of the architecture. The tank taps t1, t2 and the pair gate taps p1, p2 are left open in use. The benches attach the start-up kick at the tank taps and hold the frozen switching states at all four, because SPICE cannot reach an inner node with a source. The intermediate level applmv_front exposes bias_en, det_en, pre, clk_det and osc_ok so that the receive, tuning, match and noise benches do not simulate the wake-up, and the common-source node cs as a test tap, at which the tuning and receive benches read the pair's terminal voltages.

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.14 V to 1.32 V, 0 C to 85 C |
| rf_in | input | 50-ohm RF input through Lg, DC-blocked on chip |
| if_p, if_n | output | IF, each loaded by 1 pF |
| vtune | input | varactor control, 0.1 V to vdd - 0.1 V, driven through 1 kohm in series at the pin; a source that holds vtune at RF ground lowers the conversion gain by several dB (datasheet, section 2) |
| ibias | input | 10 uA reference current into the macro; the pin sits at about 0.98 V at ss_cold, 0.16 V below vdd, so the source must comply to within 0.16 V of vdd there |
| clk | input | 32 MHz |
| rst_n | input | asynchronous reset, active low |
| enable | input | wake-up request, synchronous to clk |
| ready, timeout | output | sequencer status |
| t1, t2, p1, p2 | test | tank nodes and pair gates, open in use |

The sequencer is simulated in three views. The wake bench runs the RTL in ngspice's d_cosim through Icarus (`make rtl-cosim` builds the image), and the power-down bench runs the netlist that Yosys maps onto the kit's standard cells (`make rtl-synth`), as kit-cell transistors. The logic bench (benches/seq.sh) runs the model, with the RTL inside it, in Icarus, and flow/run.sh places and routes the RTL with the stock OpenROAD flow.

The real-number model computes the IF from rf_in, which carries the RF pin voltage as its envelope about the LO: the RF current Gm rf_in, limited by tanh to the stage current, switched with the gain (2/pi) RL into the drains, then the filter and buffer gain and one IF pole. The LO amplitude rises as 1 - exp(-t / tau) after a delay from bias release, the detector decides osc_ok on each comparator clock edge against its threshold, and the supply current follows bias_en. Its parameters come from a file that the model bench (benches/model.py) writes at each corner from block simulations: Gm from a receive transient with the drains held at IF ground, the IF load from a transient with the LO running and a known IF current between the drains, the filter and buffer gain and pole from AC in the receive state, the LO start-up from a transient from power-down, the threshold from the bias and rectifier blocks on an LO of rising amplitude, and the currents from that transient.

## 4. Changes from the architecture

The circuit departs from the architecture in the points below, each for the reason given.

| item | architecture | here | reason |
|---|---|---|---|
| varactors | MOS varactors | PMOS in accumulation, well at vtune | NMOS inversion varactors moved the LO by 380 MHz in 0.1 V of vtune |
| tank | L and varactors | adds 0.88 pF of cap_cmim per side | centres the band on L/2 = 1.94 nH with its coil capacitance and the fingers' gate fringe, which keeps the swing near 0.3 V |
| rectifier enable | det_en | bias_en | vrect and vref settle during BIAS, so the comparator's first decisions see a steady threshold |
| precharge switch | lmv_core port pre | PMOS with its gate on pre_b, from an inverter in applmv_front; lmv_core gains a vdd port for its well | vgp sits near vdd, where an NMOS switch does not conduct |
| precharge and start | the precharge also starts the oscillator at a defined time | the LO starts during BIAS, about 200 ns after bias_en | Cg is 13 ohm at the LO against a switch of a few kilo-ohm, so a closed switch cannot hold the gates (doc/failures.rst, 11) |
| vgp | a diode-connected device sized for the Mcs margin | a diode at the pair's current density over an 8.2 kohm rppd drop | a single long diode tracked mobility, not threshold (doc/failures.rst, 10) |
| detector gate bias | a lower bias | vgp, through 100 kohm rppd and 0.5 pF | needs no branch of its own |
| LO placement | small-signal resonance at 2.442 GHz | resonance at 2.413 GHz | the running LO sits 1.2 % to 1.6 % above the small-signal resonance at the corners (0.8 % to 2.2 % over the band and the crossings), so the LO lands near the band centre |
| lmv_core ports | d1 d2 t1 t2 p1 p2 vtune vgp pre_b g s vdd vss | adds cs and md | the tail filter joins md to cs and the trap sits on md, both outside the core because their inductors are lumped |
| second-harmonic cure | a low-impedance trap far below its coil's self-resonance, or staggered resonators, preferred to a high-impedance trap near it | a tail filter of 3 nH parallel 0.34 pF between md and cs (open near 4.94 GHz) and a trap of 7 nH series 0.08 pF from md to vss (near 4.80 GHz, coil self-resonance 6.9 GHz) | a low-impedance trap of 2 nH and 0.47 pF took the harmonic under -80 dBm but 5.4 dB of conversion gain, to 17.0 dB at ss_cold, because in the running mixer every capacitance at md takes RF current; the filter's larger coil carries most of the rejection and the trap's capacitor stays small (datasheet, section 8, and doc/failures.rst, 24) |
| gate and tank inductors | Lg near 13.5 nH, L/2 = 2 nH | Lg 9.3 nH, L/2 = 1.94 nH | the coils' own capacitance and the fingers' gate fringe lower the input resonance and the band. The running receiver's input resonates below the frozen states', so Lg trades the frozen states' S11 at the fast crossings against the gain with the LO at the band's top edge (doc/failures.rst, 26) |
| common-source node | 0.35 V, margin taken at the ripple trough | 0.23 V, Mcs about 40 mV over its saturation voltage at ff_hot | the trap keeps the ripple off the Mcs drain, and the pair needs the headroom at 1.14 V. At 0.28 V the gain with the LO at the top edge read 0.7 dB lower at ss_hot (rx in scratch copies of the rendered deck, doc/failures.rst, 26) |
| drawn Cg, Ccpl, Rg | one device each | Cg as four 29 um MIM units, Ccpl as four 18 um units, Rg as eight 72.5 um rppd bars in series | Magic's cap_cmim generator stops at 30 um, and Magic extracts a bent rppd wrongly |
| extracted core | Magic's netlist | Magic's netlist with each set of parallel fingers written as one finger with m set to their count | one PSP device per finger (414) made the core bench run over 10 minutes (doc/failures.rst, 12). The merge keeps ng = 1 because the kit's models divide the gate fringe by ng, and the merge_match row holds it to Magic's netlist (doc/failures.rst, 26) |
| integration | gear, 10 ps | trapezoidal: tune and core 18 ps, rx and model 25 ps, nf 20 ps, h2 5 ps, wake 60 ps; tune, core, rx, nf and model with trtol = 1000 | gear at 10 ps reads an LC frequency 0.76 % low and moved when the tone was switched on. A binding maximum step keeps the trapezoidal LO shift the same with and without the tone |
| h2 LO placement | the vtune search places the LO at 2.401 GHz and at 2.483 GHz | the search places the small-signal resonance 1.2 % below the target, and each run counts the LO at 25 ns and 40 ns and moves vtune twice by the search's slope; the target is where the 5 ps step makes the cure network see the harmonic at twice the band edge, so the LO itself lies 0.14 % below the edge | the running LO's ratio to the small-signal resonance moves with the corner and the cure, and the trapezoidal rule answers a network 0.19 % high at 4.8 GHz and 5 ps (doc/failures.rst, 25) |
| pd run | 0.5 us, mean over the last 8 clock cycles | 286.25 ns, mean over the 8 cycles after the first clock edge | the same figure within 0.6 % at tt and ff_hot in a little over half the time points (pd runs on the netlist of commit 0fb3af7) |
| wake kick | seeded noise sized from .noise | 56 tones of fixed phases at the smallest tank noise density that .noise gave over the corners | the d_cosim image can run once per ngspice process, so no .noise can precede the transient |
| rx timing | tone-free run of 0.5 us, then a tone run | one run from the receive state: LO counted before 200 ns, tone from 200 ns, FFT from 0.5 us to 2.5 us | the LO settles within 150 ns of the receive operating point, from which the receive figures are taken. After a wake-up the LO frequency is still settling when ready rises: after the precharge opens, the pair gates relax through Rg and Cg (1.5 us), so the LO moves for several microseconds after ready |
| model LO start | the LO rises after the precharge opens | the LO rises after a delay from bias release | the LO starts during BIAS (doc/failures.rst, 11) |
| model Gm and IF load | Gm from AC of the frozen transconductor, IF load from AC at the drains | Gm as pi times the IF current between drains held at IF ground over the pin's RF amplitude, from a receive transient of its own; IF load from a transient with the LO running and a known 2 MHz current between the drains | frozen states are not the running mixer: with the tail filter the frozen definitions read the model 3.0 dB high at ss_cold, where the pair is in triode at the LO peaks (doc/failures.rst, 15 and 22) |
| pn loaded tank | loaded tank Q from AC at the oscillating operating point | AC and .noise with each pair device's gm cancelled by a controlled source in the bench's copy of the core | holding the pair gates at AC ground puts Cg across the tank and moved its resonance from 2.41 GHz to 1.34 GHz |
| wake schedule | fixed times | enable rises after the first clock edge, falls 4 clock cycles after the first ready and rises 4 cycles later; the run ends 4 cycles after the second ready | the LO amplitude has settled some 200 ns before ready, so four cycles past ready show its final amplitude, and the run is no longer |

## 5. Documents

`doc/datasheet.rst` is the datasheet, with its curves in doc/*.png. `doc/design_review.rst` holds the review findings and the test or run that covers each. `doc/failures.rst` records each design failure met while building, with its cause and fix. `doc/crossings.rst` gives the figures of each block's shortest bench at the crossings of the ranges. `doc/lmv_core_layout.png` shows the drawn core (285 um by 191 um). `signoff/pending` lists every row not met and every part of the specification not built yet.
