# applmv

applmv is a 2.4 GHz low-IF receive front-end hard macro for a wireless microcontroller on IHP SG13G2. One current-reuse stage is LNA, mixer and VCO at once: an NMOS cross-coupled VCO, whose tank halves reach the pair drains through RL in parallel with Ccpl, is itself a single-balanced mixer, and its tail is an inductively degenerated transconductor with a gate-source Cex for power-constrained simultaneous noise and input matching. Each pair gate is driven from the opposite tank node through a 5 pF Cg and biased at vgp through a 300 kohm Rg, so the pair has no loop gain at DC or at the IF and its headroom does not depend on the supply. A precharge switch across each Rg is closed during the sequencer's bias step. PMOS accumulation varactors tune the tank. The IF is taken at the drains, low-pass filtered by rppd and cap_cmim and buffered by NMOS source followers into the ADC's 1 pF per side. A wide-swing cascode mirror from a 10 uA reference biases the stage, with Mcs as the mirrored device and the pair as its cascode, a source-coupled rectifier and a dynamic comparator raise osc_ok, and a SystemVerilog sequencer turns enable into bias release, a qualified osc_ok, a settling count and ready, or timeout.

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
 rf_in - Lg - Mcs (Cex g-s) - Ls - vss        sequencer: clk (32 MHz, one clock gate),
                ^ vg from bias mirror          enable -> bias_en, det_en, ready, timeout
```

## 1. Results

The table below gives each row of the specification and of the project at each corner, as simulated on the schematic netlists (no layout is drawn yet) by `make test` (`signoff run signoff/applmv.toml`) in a clean clone of commit 63c0111, whose circuits and benches are those of this tree. Samples are the five fixed-seed mismatch runs at tt. A blank cell is a corner that the row does not cover (receive_typical and active_current hold at tt alone) or a row whose bench is not built yet. Three figures miss their limits at ff_hot: conversion_gain, noise_figure and the project row tank_voltage. They stand in `signoff/pending` with their cause, as do the rows not built yet. The run took 35 minutes on 8 cores; `scripts/bench_times.py` prints the time of each bench run at the end of it.

<!-- results table: written by scripts/results_table.py -->
| row | figure (bench.name) | limit | unit | tt | ss_cold | ff_hot | samples | netlist |
|---|---|---|---|---|---|---|---|---|
| tuning_low | tune.f_low_ghz | max 2.4 | GHz | 2.238 | 2.258 | 2.2 |  | schematic |
| tuning_high | tune.f_high_ghz | min 2.4835 | GHz | 2.718 | 2.676 | 2.752 |  | schematic |
| startup | tune.t_start_us | max 2.0 | us | 0.1999 | 0.2577 | 0.1433 |  | schematic |
| receive_typical | rx.gain_db | min 18 | dB | 19.71 |  |  |  | schematic |
| receive | rx.if_mhz | min 1.9 max 2.1 | MHz | 2.002 | 2.025 | 1.962 |  | schematic |
| conversion_gain | rx.gain_db | min 18 | dB | 19.71 | 20.44 | 14.65 |  | schematic |
| input_match | s11.s11_db | max -8 | dB | -15.93 | -14.06 | -16.66 |  | schematic |
| noise_figure | nf.nf_dsb_db | max 10 | dB | 7.578 | 6.693 | 10.22 |  | schematic |
| active_current | rx.idd_ma | max 2.6 | mA | 1.473 |  |  |  | schematic |
| lo_leakage (stretch) | rx.lo_leak_dbm | max -60 | dBm | -89.1 | -95.62 | -86.98 |  | schematic |
| wake_up | wake.t_ready_us | max 2.0 | us | 0.6864 | 0.6865 | 0.6864 |  | schematic |
| ready_amplitude | wake.ready_amplitude | min 0.8 |  | 0.9987 | 0.9937 | 0.9978 |  | schematic |
| ready_amplitude_mismatch | wake.ready_amplitude | min 0.8 |  |  |  |  | 0.9952 to 1.001 | schematic |
| power_down | pd.idd_ua | max 2.0 | uA | 0.3998 | 0.3551 | 1.385 |  | schematic |
| model_agreement | model.gain_error_db | max 1.5 |  |  |  |  |  | not run |
| phase_noise (stretch) | pn.pn_1mhz_dbchz | max -108 |  |  |  |  |  | not run |
| logic_bench | seq.failures | max 0 |  |  |  |  |  | not run |
| logic_reset | seq.unknown_outputs | max 0 |  |  |  |  |  | not run |
| logic_setup_slack | flow.setup_slack_ns | min 0 |  |  |  |  |  | not run |
| logic_hold_slack | flow.hold_slack_ns | min 0 |  |  |  |  |  | not run |
| logic_route | flow.route_violations | max 0 |  |  |  |  |  | not run |
| tank_voltage | tune.vmax_v | max 1.6 | V | 1.488 | 1.407 | 1.62 |  | schematic |
| tank_voltage_receive | rx.vmax_v | max 1.6 | V | 1.444 | 1.375 | 1.553 |  | schematic |
<!-- end of results table -->

## 2. Commands

The tools that the project needs are on the machine image: ngspice 45, Icarus Verilog, Yosys and the sign-off command `signoff`, with the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk`). Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

The receiver at the typical corner, printing its conversion gain (about 30 minutes of one core):

```
make rx
```

`make rx CORNER=ss_cold` runs another corner, and `make sim BENCH=tune CORNER=ff_hot` any bench. A corner or bench that the configuration does not hold stops with an error that lists the valid names.

The tests: the sequencer's Icarus tests, the Python tests of the measurement code, then `signoff run` on each configuration in `signoff/`, then the pending list:

```
make test
```

`.ci/run` installs the Python packages and runs the same command.

## 3. Blocks and pins

Each block is one SPICE subcircuit in `spice/`, and the sequencer is `rtl/applmv_seq.sv`.

| block | file | contents |
|---|---|---|
| lmv_core | spice/lmv_core.spice, layout/lmv_core.tcl | pair, transconductor, varactors, RL, Ccpl, Cex, tank capacitors, Cg, Rg, precharge switches; drawn in Magic |
| inductor | spice/inductor.spice | lumped inductor, series loss for Q = 12.5 at 2.4 GHz |
| if_filter | spice/if_filter.spice | differential rppd and cap_cmim low-pass |
| if_buffer | spice/if_buffer.spice | NMOS followers with mirror loads and off switches |
| bias | spice/bias.spice | reference mirror, stage replica, Mcs gate feed, vgp, branch biases, power-down switches |
| rectifier | spice/rectifier.spice | source-coupled pair AC-coupled to t1, t2 and an offset replica |
| comparator | spice/comparator.spice | dynamic latch with an SR output latch cleared while disabled |
| applmv_front | spice/applmv_front.spice | the analog blocks and inductors, sequencer pins exposed |
| applmv | spice/applmv.spice | applmv_front and the sequencer |
| applmv_seq | rtl/applmv_seq.sv | wake-up sequencer |

The macro has the pins of the architecture. The tank taps t1, t2 and the pair gate taps p1, p2 are left open in use. The benches attach the start-up kick at the tank taps and hold the frozen switching states at all four, because SPICE cannot reach an inner node with a source. The intermediate level applmv_front exposes bias_en, det_en, pre, clk_det and osc_ok so that the receive, tuning, match and noise benches do not simulate the wake-up.

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.14 V to 1.32 V, 0 C to 85 C |
| rf_in | input | 50-ohm RF input through Lg, DC-blocked on chip |
| if_p, if_n | output | IF, each loaded by 1 pF |
| vtune | input | varactor control, 0.1 V to vdd - 0.1 V |
| ibias | input | 10 uA reference current into the macro |
| clk | input | 32 MHz |
| rst_n | input | asynchronous reset, active low |
| enable | input | wake-up request, synchronous to clk |
| ready, timeout | output | sequencer status |
| t1, t2, p1, p2 | test | tank nodes and pair gates, open in use |

The sequencer is simulated in two views. The wake bench runs the RTL in ngspice's d_cosim through Icarus (`make rtl-cosim` builds the image), and the power-down bench runs the netlist that Yosys maps onto the kit's standard cells (`make rtl-synth`), as kit-cell transistors.

## 4. Changes from the architecture

The first circuit departs from the architecture in these points, each for the reason given.

| item | architecture | here | reason |
|---|---|---|---|
| varactors | MOS varactors | PMOS in accumulation, well at vtune | NMOS inversion varactors moved the LO by 380 MHz in 0.1 V of vtune |
| tank | L and varactors | adds 0.95 pF of cap_cmim per side | centres the band on L/2 = 2 nH, which keeps the swing near 0.3 V |
| rectifier enable | det_en | bias_en | vrect and vref settle during BIAS, so the comparator's first decisions see a steady threshold |
| pins | section 3 | adds tank taps t1, t2 | the benches inject the start-up kick there |
| integration | gear, 10 ps | trapezoidal: tune 2 ps, rx 5 ps, wake 20 ps | gear at 10 ps reads an LC frequency 0.76 % low, and the error changed when the tone was switched on |
| wake kick | seeded noise sized from .noise | 56 tones of fixed phases at the smallest tank noise density that .noise gave over the corners | the d_cosim image can run once per ngspice process, so no .noise can precede the transient |
| rx timing | tone-free run of 0.5 us, then a tone run | one run: LO counted before 0.7 us, tone switched on at 0.7 us, FFT from 0.8 us to 2.8 us | saves a restart; the LO and bias have settled before the count |

## 5. Documents

`doc/design_review.rst` holds the review findings and the test or run that covers each. `doc/failures.rst` records each design failure met while building, with its cause and fix. `signoff/pending` lists every row not met and every part of the specification not built yet.
