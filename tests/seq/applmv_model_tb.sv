// ==============================================================================
// applmv_model_tb.sv   self-checking bench of the sequencer in the model
// ==============================================================================

`timescale 1ns / 1ps

module applmv_model_tb;

  localparam int  N_BIAS      = 8;
  localparam int  N_SETTLE    = 8;
  localparam int  N_TIMEOUT   = 48;
  localparam int  IGNORE      = 3;
  localparam real PERIOD      = 31.25;
  localparam real SKEW        = 2.0;
  localparam real PI          = 3.14159265358979;

  // Cycles from bias_en to the first comparator decision, and from the first
  // decision that sees the LO to ready
  localparam int  FIRST_DECISION    = N_BIAS + 1;
  localparam int  DECISION_TO_READY = 4 + N_SETTLE;

  localparam real F_IF        = 2.0e6;
  localparam real AMPLITUDE   = 1.0e-3;
  localparam real TONE_STEP   = 0.1;
  localparam real IBIAS_ON    = 10.0e-6;
  localparam real IBIAS_MIN   = 5.0e-6;
  localparam real READY_LIMIT = 2000.0;
  localparam real LO_READY    = 0.8;
  localparam real GAIN_ERROR  = 0.02;
  localparam int  SAMPLES     = 1000;

  logic clk         = 1'b0;
  logic rst_n       = 1'b1;
  logic enable      = 1'b0;
  logic enable_slow = 1'b0;
  real  rf_in       = 0.0;
  real  vtune       = 0.6;
  real  ibias       = IBIAS_ON;
  real  if_p;
  real  if_n;
  real  idd;
  logic ready;
  logic timeout;
  real  slow_if_p;
  real  slow_if_n;
  real  slow_idd;
  logic slow_ready;
  logic slow_timeout;

  int failures = 0;

  // Model at the typical figures
  applmv_model dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .enable  (enable),
    .rf_in   (rf_in),
    .vtune   (vtune),
    .ibias   (ibias),
    .if_p    (if_p),
    .if_n    (if_n),
    .idd     (idd),
    .ready   (ready),
    .timeout (timeout)
  );

  // Model with a late LO start
  applmv_model #(
    .PARAMETER_PLUSARG ("params_slow")
  ) slow (
    .clk     (clk),
    .rst_n   (rst_n),
    .enable  (enable_slow),
    .rf_in   (rf_in),
    .vtune   (vtune),
    .ibias   (IBIAS_ON),
    .if_p    (slow_if_p),
    .if_n    (slow_if_n),
    .idd     (slow_idd),
    .ready   (slow_ready),
    .timeout (slow_timeout)
  );

  // Clock and tone
  always #(PERIOD / 2) clk = ~clk;

  always #(TONE_STEP) rf_in = AMPLITUDE * $cos(2.0 * PI * F_IF * $realtime * 1.0e-9);

  // ============================================================================
  // Checks that hold in every case
  // ============================================================================

  task automatic fail(input string message);
    failures++;
    $display("FAIL  t=%0.3f ns  %s", $realtime, message);
  endtask

  function automatic real absolute(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // LO envelope of the model's equations, t after bias release
  function automatic real lo_envelope(input real t, input real a_lo, input real delay,
                                      input real tau);
    return t > delay ? a_lo * (1.0 - $exp(-(t - delay) / tau)) : 0.0;
  endfunction

  // Cycles from bias_en to ready, or -1 for a timeout
  function automatic int ready_cycles(input real a_lo, input real delay, input real tau,
                                      input real threshold);
    for (int k = FIRST_DECISION; k + 3 < N_TIMEOUT; k++)
      if (lo_envelope(k * PERIOD * 1.0e-9, a_lo, delay, tau) >= threshold)
        return k + DECISION_TO_READY;
    return -1;
  endfunction

  // Supply and IF follow the stage bias
  // Icarus 13 reports any concatenation as unknown, so $isunknown is given a
  // variable.
  logic [5:0] logic_outputs;

  always @(negedge clk)
    if (rst_n === 1'b1 && $realtime > 2 * PERIOD) begin
      logic_outputs = {ready, timeout, dut.bias_en, dut.det_en, dut.pre, dut.clk_det};
      if ($isunknown(logic_outputs))
        fail($sformatf("output X or Z: %b", logic_outputs));
      if (ready === 1'b1 && timeout === 1'b1)
        fail("ready and timeout both high");
      if (dut.bias_en === 1'b1 && ibias >= IBIAS_MIN) begin
        if (idd != dut.idd_rx_a)
          fail($sformatf("idd %g A with the bias on", idd));
        if (absolute((if_p + if_n) / 2.0 - dut.if_cm_v) > 1.0e-9)
          fail($sformatf("IF common mode %g V with the bias on", (if_p + if_n) / 2.0));
      end else begin
        if (idd != dut.idd_pd_a)
          fail($sformatf("idd %g A with the bias off", idd));
        if (if_p != 0.0 || if_n != 0.0)
          fail($sformatf("if_p %g V and if_n %g V with the bias off", if_p, if_n));
      end
    end

  // Ready only with enable, bias and a grown LO
  realtime t_bias;
  realtime t_bias_slow;
  realtime t_ready;
  int      ready_rises = 0;

  always @(posedge dut.bias_en)  t_bias      = $realtime;
  always @(posedge slow.bias_en) t_bias_slow = $realtime;

  always @(posedge ready) begin
    ready_rises++;
    t_ready = $realtime;
    if (enable !== 1'b1)
      fail("ready rose with enable low");
    if (ibias < IBIAS_MIN)
      fail("ready rose without bias");
    else if (lo_envelope(($realtime - t_bias) * 1.0e-9, dut.a_lo_v, dut.t_delay_s,
                         dut.tau_start_s) < LO_READY * dut.a_lo_v)
      fail($sformatf("ready rose before the LO reached %0.0f %%", 100.0 * LO_READY));
  end

  always @(posedge slow_ready) begin
    t_ready = $realtime;
    if (enable_slow !== 1'b1)
      fail("slow LO: ready rose with enable low");
    if (lo_envelope(($realtime - t_bias_slow) * 1.0e-9, slow.a_lo_v, slow.t_delay_s,
                    slow.tau_start_s) < LO_READY * slow.a_lo_v)
      fail($sformatf("slow LO: ready rose before the LO reached %0.0f %%", 100.0 * LO_READY));
  end

  // ============================================================================
  // Stimulus helpers
  // ============================================================================

  realtime t_enable;

  task automatic step(input int count);
    repeat (count) @(posedge clk);
    #(SKEW);
  endtask

  task automatic expect_outputs(input logic [4:0] want, input string where);
    logic [4:0] seen;
    seen = {dut.bias_en, dut.det_en, dut.pre, ready, timeout};
    if (seen !== want)
      fail($sformatf("%s: bias,det,pre,ready,timeout = %b, expected %b", where, seen, want));
  endtask

  task automatic expect_off(input string where);
    expect_outputs(5'b00000, where);
    if (dut.sequencer.state !== '0)
      fail($sformatf("%s: state %b is not OFF", where, dut.sequencer.state));
    if (if_p != 0.0 || if_n != 0.0 || idd != dut.idd_pd_a)
      fail($sformatf("%s: if_p %g V, if_n %g V, idd %g A", where, if_p, if_n, idd));
  endtask

  // Wait up to limit cycles for ready or timeout, return the cycles taken or -1
  task automatic wait_high(input string name, input int limit, output int taken);
    taken = -1;
    for (int i = 1; i <= limit; i++) begin
      step(1);
      if ((name == "ready" ? ready : timeout) === 1'b1) begin
        taken = i;
        break;
      end
    end
  endtask

  // Enable, then return once bias_en is high
  task automatic wake_up();
    t_enable = $realtime;
    enable   = 1'b1;
    step(1);
    expect_outputs(5'b10100, "first cycle after enable");
  endtask

  task automatic power_down();
    enable = 1'b0;
    step(2);
    expect_off("power-down");
  endtask

  // IF amplitude over two periods, sampled between model steps
  task automatic if_gain_db(output real gain_db);
    real in_phase;
    real quadrature;
    real phase;
    real t_start;
    in_phase   = 0.0;
    quadrature = 0.0;
    t_start    = $ceil($realtime);
    for (int k = 0; k < SAMPLES; k++) begin
      #(t_start + k + 0.5 - $realtime);
      phase      = 2.0 * PI * F_IF * $realtime * 1.0e-9;
      in_phase   = in_phase + (if_p - if_n) * $cos(phase);
      quadrature = quadrature + (if_p - if_n) * $sin(phase);
    end
    gain_db = 20.0 * $log10(2.0 * $sqrt(in_phase ** 2 + quadrature ** 2) / SAMPLES / AMPLITUDE);
  endtask

  // ============================================================================
  // Case 1: normal wake-up and IF
  // ============================================================================

  task automatic case_normal();
    int  start_failures = failures;
    int  expected;
    int  taken;
    real gain_db;
    real closed_db;

    $display("case 1: normal wake-up and IF");
    expected = ready_cycles(dut.a_lo_v, dut.t_delay_s, dut.tau_start_s, dut.a_threshold_v);
    if (expected < 0)
      fail("typical figures give no ready");

    wake_up();
    wait_high("ready", N_TIMEOUT + 8, taken);
    if (taken != expected)
      fail($sformatf("ready after %0d cycles, expected %0d", taken, expected));
    if (ready === 1'b1 && t_ready - t_enable > READY_LIMIT)
      fail($sformatf("ready %0.1f ns after enable", t_ready - t_enable));
    expect_outputs(5'b11010, "READY");

    // Small-signal gain in READY
    step(8);
    if_gain_db(gain_db);
    closed_db = 20.0 * $log10(2.0 / PI * dut.gm_s * dut.rl_ohm * dut.a_buffer
                              / $sqrt(1.0 + (F_IF / dut.f_pole_hz) ** 2));
    if (absolute(gain_db - closed_db) > GAIN_ERROR)
      fail($sformatf("IF gain %0.3f dB in READY, expected %0.3f dB", gain_db, closed_db));
    expect_outputs(5'b11010, "READY held");

    power_down();
    $display("case 1: %s", failures == start_failures ? "PASS" : "FAIL");
  endtask

  // ============================================================================
  // Case 2: late LO start
  // ============================================================================

  task automatic case_slow();
    int start_failures = failures;
    int expected;
    int taken;

    $display("case 2: late LO start");
    expected = ready_cycles(slow.a_lo_v, slow.t_delay_s, slow.tau_start_s, slow.a_threshold_v);
    if (expected < 0)
      fail("slow figures give no ready");
    if (lo_envelope(FIRST_DECISION * PERIOD * 1.0e-9, slow.a_lo_v, slow.t_delay_s,
                    slow.tau_start_s) >= slow.a_threshold_v)
      fail("slow figures reach the threshold by the first decision");

    t_enable    = $realtime;
    enable_slow = 1'b1;
    step(1);
    taken = -1;
    for (int i = 1; i <= N_TIMEOUT + 8; i++) begin
      step(1);
      if (slow_timeout === 1'b1)
        break;
      if (slow_ready === 1'b1) begin
        taken = i;
        break;
      end
    end
    if (taken != expected)
      fail($sformatf("slow LO: ready after %0d cycles, expected %0d", taken, expected));
    if (slow_ready === 1'b1 && t_ready - t_enable > READY_LIMIT)
      fail($sformatf("slow LO: ready %0.1f ns after enable", t_ready - t_enable));
    if (slow_idd != slow.idd_rx_a
        || absolute((slow_if_p + slow_if_n) / 2.0 - slow.if_cm_v) > 1.0e-9)
      fail("slow LO: idd or IF common mode wrong in READY");

    enable_slow = 1'b0;
    step(2);
    if ({slow_ready, slow_timeout, slow.bias_en, slow.det_en} !== 4'b0000
        || slow_idd != slow.idd_pd_a || slow_if_p != 0.0 || slow_if_n != 0.0)
      fail("slow LO: not off after enable dropped");
    $display("case 2: %s", failures == start_failures ? "PASS" : "FAIL");
  endtask

  // ============================================================================
  // Case 3: enable dropped in each state
  // ============================================================================

  task automatic drop_in(input string name, input int cycles_in, input logic dead,
                         input logic [4:0] want);
    int rises_before;

    ibias = dead ? 0.0 : IBIAS_ON;
    step(1);
    wake_up();
    step(cycles_in);
    expect_outputs(want, $sformatf("before drop in %s", name));
    if (name == "SETTLE" && dut.sequencer.state[4] !== 1'b1)
      fail("not in SETTLE before the drop");

    enable = 1'b0;
    step(1);
    expect_off($sformatf("cycle after drop in %s", name));
    if (dut.osc_ok !== 1'b0)
      fail($sformatf("osc_ok %b after drop in %s", dut.osc_ok, name));

    rises_before = ready_rises;
    step(N_TIMEOUT + 4);
    expect_off($sformatf("after drop in %s", name));
    if (ready_rises != rises_before)
      fail($sformatf("ready rose after drop in %s", name));
    ibias = IBIAS_ON;
  endtask

  task automatic case_drop();
    int start_failures = failures;
    int to_ready;

    $display("case 3: enable dropped in each state");
    to_ready = ready_cycles(dut.a_lo_v, dut.t_delay_s, dut.tau_start_s, dut.a_threshold_v);
    drop_in("BIAS",   N_BIAS / 2,          1'b0, 5'b10100);
    drop_in("WAIT",   N_BIAS + 2,          1'b0, 5'b11000);
    drop_in("SETTLE", N_BIAS + IGNORE + 4, 1'b0, 5'b11000);
    drop_in("READY",  to_ready + 3,        1'b0, 5'b11010);
    drop_in("FAIL",   N_TIMEOUT + 3,       1'b1, 5'b00001);
    $display("case 3: %s", failures == start_failures ? "PASS" : "FAIL");
  endtask

  // ============================================================================
  // Case 4: stale osc_ok across OFF
  // ============================================================================

  // Re-enable with the LO dead and expect a timeout, never ready
  task automatic expect_timeout(input int cycles_done, input string where);
    int rises_before = ready_rises;
    int taken;
    wait_high("timeout", N_TIMEOUT + 4, taken);
    if (taken < 0)
      fail($sformatf("%s: no timeout", where));
    else if (taken + cycles_done != N_TIMEOUT)
      fail($sformatf("%s: timeout after %0d cycles, expected %0d", where, taken + cycles_done,
                     N_TIMEOUT));
    if (ready_rises != rises_before)
      fail($sformatf("%s: ready rose", where));
  endtask

  task automatic case_stale();
    int start_failures = failures;
    int taken;

    $display("case 4: osc_ok stale across OFF");

    // LO stops between wake-ups
    wake_up();
    wait_high("ready", N_TIMEOUT, taken);
    enable = 1'b0;
    step(1);
    expect_off("OFF after READY");
    ibias = 0.0;
    step(4);
    wake_up();
    for (int i = 0; i < N_BIAS; i++) begin
      if (dut.osc_ok !== 1'b0 || dut.sequencer.osc_sync !== 3'b000)
        fail($sformatf("osc_ok %b, synchroniser %b in BIAS cycle %0d", dut.osc_ok,
                       dut.sequencer.osc_sync, i));
      step(1);
    end
    expect_timeout(N_BIAS, "LO dead after READY");
    power_down();

    // Detector decision held high through OFF and BIAS
    ibias = IBIAS_ON;
    step(1);
    wake_up();
    wait_high("ready", N_TIMEOUT, taken);
    force dut.osc_ok = 1'b1;
    enable = 1'b0;
    step(1);
    expect_off("OFF with osc_ok held high");
    ibias = 0.0;
    step(4);
    wake_up();
    step(N_BIAS + 1);
    release dut.osc_ok;
    expect_timeout(N_BIAS + 1, "osc_ok stale into WAIT");
    power_down();

    ibias = IBIAS_ON;
    step(1);
    $display("case 4: %s", failures == start_failures ? "PASS" : "FAIL");
  endtask

  // ============================================================================
  // Case 5: dead oscillator
  // ============================================================================

  task automatic case_dead();
    int start_failures = failures;

    $display("case 5: dead oscillator");
    ibias = 0.0;
    step(1);
    wake_up();
    step(N_BIAS);
    expect_outputs(5'b11000, "WAIT without bias");
    expect_timeout(N_BIAS, "no bias");
    expect_outputs(5'b00001, "FAIL");
    step(10);
    expect_outputs(5'b00001, "FAIL held");
    power_down();

    ibias = IBIAS_ON;
    step(1);
    $display("case 5: %s", failures == start_failures ? "PASS" : "FAIL");
  endtask

  // ============================================================================
  // Case 6: single-cycle osc_ok glitch in WAIT
  // ============================================================================

  // One decision high after the ignored cycles, with the LO dead
  task automatic case_glitch();
    int start_failures = failures;

    $display("case 6: single-cycle osc_ok glitch in WAIT");
    ibias = 0.0;
    step(1);
    wake_up();
    step(N_BIAS + IGNORE + 6);
    @(negedge clk) force dut.osc_ok = 1'b1;
    @(negedge clk) force dut.osc_ok = 1'b0;
    @(negedge clk) release dut.osc_ok;
    expect_timeout(N_BIAS + IGNORE + 8, "single high in WAIT");
    power_down();

    ibias = IBIAS_ON;
    step(1);
    $display("case 6: %s", failures == start_failures ? "PASS" : "FAIL");
  endtask

  // ============================================================================
  // Sequence
  // ============================================================================

  initial begin
    // Power-on reset with the clock running
    #1 rst_n = 1'b0;
    #(PERIOD * 2.5);
    rst_n = 1'b1;
    step(2);
    expect_off("after power-on reset");

    case_normal();
    case_slow();
    case_drop();
    case_stale();
    case_dead();
    case_glitch();

    $display("failures = %0d", failures);
    $finish;
  end

  // Watchdog
  initial begin
    #(PERIOD * 3000);
    $fatal(1, "applmv_model_tb: watchdog expired");
  end

endmodule
