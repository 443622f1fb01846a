// ==============================================================================
// applmv_seq_tb.sv   self-checking testbench for the wake-up sequencer
// ==============================================================================

`timescale 1ns / 1ps

module applmv_seq_tb;

  localparam int  N_BIAS    = 8;
  localparam int  N_SETTLE  = 8;
  localparam int  N_TIMEOUT = 48;
  localparam int  IGNORE    = 3;
  localparam real PERIOD    = 31.25;
  localparam real SKEW      = 2.0;

  // Cycles from the edge before osc_ok rises to ready, and from bias_en to
  // ready when osc_ok is already high at WAIT entry
  localparam int OSC_TO_READY  = 4 + N_SETTLE;
  localparam int FAST_TO_READY = N_BIAS + IGNORE + 2 + N_SETTLE;

  logic clk     = 1'b0;
  logic rst_n   = 1'b1;
  logic enable  = 1'b0;
  logic osc_ok  = 1'b0;
  wire  bias_en;
  wire  det_en;
  wire  pre;
  wire  clk_det;
  wire  ready;
  wire  timeout;

  int errors       = 0;
  int cycle        = 0;
  int gated_edges  = 0;
  int det_edges    = 0;
  int det_expected = 0;
  int pre_rises    = 0;
  int pre_cycles   = -1;

  // The synthesised netlist has no parameters and carries the defaults
`ifdef GATE_LEVEL
  applmv_seq dut (
`else
  applmv_seq #(
    .N_BIAS    (N_BIAS),
    .N_SETTLE  (N_SETTLE),
    .N_TIMEOUT (N_TIMEOUT)
  ) dut (
`endif
    .clk     (clk),
    .rst_n   (rst_n),
    .enable  (enable),
    .osc_ok  (osc_ok),
    .bias_en (bias_en),
    .det_en  (det_en),
    .pre     (pre),
    .clk_det (clk_det),
    .ready   (ready),
    .timeout (timeout)
  );

  // Clock and edge counters
  always #(PERIOD / 2) clk = ~clk;

  always @(posedge clk)           cycle++;
  always @(posedge dut.clk_gated) gated_edges++;
  always @(posedge clk_det)       det_edges++;

  // Checks that hold in every case
  task automatic fail(input string message);
    errors++;
    $display("FAIL  t=%0.3f ns  %s", $realtime, message);
  endtask

  always @(negedge clk)
    if ($realtime > PERIOD && ^{bias_en, det_en, pre, clk_det, ready, timeout} === 1'bx)
      fail($sformatf("output X or Z: %b", {bias_en, det_en, pre, clk_det, ready, timeout}));

  always @(posedge ready)
    if (!enable)
      fail("ready rose with enable low");

  // pre only in BIAS, the one state with bias_en high and det_en low
  always @(negedge clk)
    if ($realtime > PERIOD && pre !== (bias_en & !det_en & !ready & !timeout))
      fail($sformatf("pre %b outside BIAS, bias,det,ready,timeout = %b",
                     pre, {bias_en, det_en, ready, timeout}));

  // Length of the last pre pulse in clock periods
  realtime pre_rise_time = 0;

  always @(posedge pre) begin
    pre_rises++;
    pre_rise_time = $realtime;
  end

  always @(negedge pre)
    pre_cycles = int'(($realtime - pre_rise_time) / PERIOD);

  // WAIT or SETTLE as the comparator clock gate latched it, so that a
  // zero-delay netlist does not flag the last edge of the cycle in which the
  // state changes. Each rising clock edge after such a cycle must give one
  // clk_det edge and every other edge none.
  logic detector_on_latched = 1'b0;

  always @(posedge clk)
    if (detector_on_latched)
      det_expected++;

  always @(negedge clk) begin
    if (det_edges != det_expected)
      fail($sformatf("clk_det made %0d edges, expected %0d", det_edges, det_expected));
    det_expected        = det_edges;
    detector_on_latched = det_en & !ready;
  end

  always @(posedge clk_det)
    if (!detector_on_latched)
      fail("clk_det edge outside WAIT and SETTLE");

  // Stimulus helpers
  task automatic step(input int count);
    repeat (count) @(posedge clk);
    #(SKEW);
  endtask

  function automatic logic [4:0] outputs();
    return {bias_en, det_en, pre, ready, timeout};
  endfunction

  task automatic expect_outputs(input logic [4:0] want, input string where);
    if (outputs() !== want)
      fail($sformatf("%s: bias,det,pre,ready,timeout = %b, expected %b",
                     where, outputs(), want));
  endtask

  task automatic expect_off(input string where);
    expect_outputs(5'b00000, where);
    if (dut.state !== '0)
      fail($sformatf("%s: state %b is not OFF", where, dut.state));
  endtask

  // Step and check that clk_det made one edge a cycle, or none
  task automatic step_detector(input int count, input logic running, input string where);
    int det_before = det_edges;
    step(count);
    if (det_edges - det_before != (running ? count : 0))
      fail($sformatf("%s: clk_det made %0d edges in %0d cycles, expected %0d",
                     where, det_edges - det_before, count, running ? count : 0));
    if (!running && clk_det !== 1'b0)
      fail($sformatf("%s: clk_det is %b while stopped", where, clk_det));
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

  task automatic power_down();
    enable = 1'b0;
    osc_ok = 1'b0;
    step(2);
    expect_off("power-down");
  endtask

  // Enable, then return once bias_en is high
  task automatic wake_up();
    enable = 1'b1;
    step(1);
    expect_outputs(5'b10100, "first cycle after enable");
  endtask

  // ------------------------------------------------------------------------
  // Case 1: normal wake-up
  // ------------------------------------------------------------------------
  task automatic case_normal();
    int start_errors  = errors;
    int rises_before  = pre_rises;
    int settle_cycles = 0;

    $display("case 1: normal wake-up");
    pre_cycles = -1;
    wake_up();

    for (int i = 0; i < N_BIAS; i++) begin
      expect_outputs(5'b10100, $sformatf("BIAS cycle %0d", i));
      step_detector(1, 1'b0, $sformatf("BIAS cycle %0d", i));
    end
    expect_outputs(5'b11000, "WAIT entry");
    if (pre_rises - rises_before != 1 || pre_cycles != N_BIAS)
      fail($sformatf("pre rose %0d times and was high %0d cycles, expected once for %0d",
                     pre_rises - rises_before, pre_cycles, N_BIAS));

    // osc_ok rises mid-cycle, six cycles into WAIT
    step_detector(6, 1'b1, "WAIT");
    #(PERIOD / 3) osc_ok = 1'b1;
    for (int i = 1; i < OSC_TO_READY; i++) begin
      step_detector(1, 1'b1, $sformatf("WAIT or SETTLE, cycle %0d after osc_ok", i));
      expect_outputs(5'b11000, $sformatf("WAIT or SETTLE, cycle %0d after osc_ok", i));
      settle_cycles += dut.state[4];
    end
    if (settle_cycles != N_SETTLE)
      fail($sformatf("%0d cycles in SETTLE, expected %0d", settle_cycles, N_SETTLE));
    step_detector(1, 1'b1, "last SETTLE cycle");
    expect_outputs(5'b11010, "READY");

    step_detector(20, 1'b0, "READY");
    expect_outputs(5'b11010, "READY held");
    if (pre_rises - rises_before != 1)
      fail("pre rose again after BIAS");

    power_down();
    $display("case 1: %s", errors == start_errors ? "PASS" : "FAIL");
  endtask

  // ------------------------------------------------------------------------
  // Case 2: osc_ok stale across OFF
  // ------------------------------------------------------------------------
  task automatic case_stale();
    int start_errors = errors;
    int taken;

    $display("case 2: osc_ok stale across OFF");

    // First wake-up reaches READY and leaves osc_ok high
    wake_up();
    osc_ok = 1'b1;
    wait_high("ready", FAST_TO_READY + 2, taken);
    if (taken != FAST_TO_READY)
      fail($sformatf("first wake-up: ready after %0d cycles, expected %0d",
                     taken, FAST_TO_READY));

    // OFF with osc_ok still high
    enable = 1'b0;
    step(1);
    expect_off("OFF after first wake-up");
    if (dut.osc_sync !== 3'b000)
      fail("synchroniser not cleared in OFF");
    step(10);

    // Second wake-up, osc_ok held high throughout
    wake_up();
    for (int i = 0; i < N_BIAS; i++) begin
      if (dut.osc_sync !== 3'b000)
        fail($sformatf("synchroniser not cleared in BIAS cycle %0d", i));
      step(1);
    end
    wait_high("ready", FAST_TO_READY, taken);
    if (taken != FAST_TO_READY - N_BIAS)
      fail($sformatf("second wake-up: ready after %0d cycles, expected %0d",
                     taken + N_BIAS, FAST_TO_READY));

    enable = 1'b0;
    step(11);

    // Further wake-ups with the oscillator off, osc_ok stale high into WAIT
    // for 0 and 2 cycles after det_en rises
    for (int stale = 0; stale <= 2; stale += 2) begin
      osc_ok = 1'b1;
      wake_up();
      step(N_BIAS + stale);
      if (det_en !== 1'b1)
        fail("det_en not high after BIAS");
      osc_ok = 1'b0;
      wait_high("timeout", N_TIMEOUT, taken);
      if (taken != N_TIMEOUT - N_BIAS - stale)
        fail($sformatf("osc_ok stale %0d cycles into WAIT: timeout after %0d cycles, expected %0d",
                       stale, taken + N_BIAS + stale, N_TIMEOUT));
      enable = 1'b0;
      step(4);
      expect_off("OFF after timeout");
    end

    power_down();
    $display("case 2: %s", errors == start_errors ? "PASS" : "FAIL");
  endtask

  // ------------------------------------------------------------------------
  // Case 3: oscillator never starts
  // ------------------------------------------------------------------------
  task automatic case_timeout();
    int start_errors = errors;

    $display("case 3: oscillator never starts");
    wake_up();
    step_detector(N_BIAS, 1'b0, "BIAS");
    expect_outputs(5'b11000, "WAIT entry");
    step_detector(N_TIMEOUT - N_BIAS - 1, 1'b1, "WAIT");
    expect_outputs(5'b11000, "last WAIT cycle");
    step_detector(1, 1'b1, "last WAIT cycle");
    expect_outputs(5'b00001, $sformatf("FAIL, %0d cycles after enable", N_TIMEOUT));

    step_detector(10, 1'b0, "FAIL");
    expect_outputs(5'b00001, "FAIL held");

    power_down();
    $display("case 3: %s", errors == start_errors ? "PASS" : "FAIL");
  endtask

  // ------------------------------------------------------------------------
  // Case 4: enable dropped in each state
  // ------------------------------------------------------------------------
  task automatic drop_in(input string name, input int cycles_in, input logic oscillating,
                         input logic [4:0] want);
    int gated_before;

    pre_cycles = -1;
    wake_up();
    osc_ok = oscillating;
    step(cycles_in);
    expect_outputs(want, $sformatf("before drop in %s", name));
    if (name == "SETTLE" && dut.state[4] !== 1'b1)
      fail("not in SETTLE before the drop");

    enable = 1'b0;
    step(1);
    expect_off($sformatf("cycle after drop in %s", name));
    if (name == "BIAS" && pre_cycles != cycles_in + 1)
      fail($sformatf("pre high %0d cycles, expected %0d up to the edge after the drop",
                     pre_cycles, cycles_in + 1));

    gated_before = gated_edges;
    step_detector(FAST_TO_READY + 4, 1'b0, $sformatf("after drop in %s", name));
    expect_off($sformatf("after drop in %s", name));
    if (gated_edges != gated_before)
      fail($sformatf("gated clock ran after drop in %s", name));

    osc_ok = 1'b0;
    step(2);
  endtask

  task automatic case_drop();
    int start_errors = errors;

    $display("case 4: enable dropped in each state");
    drop_in("BIAS",   N_BIAS / 2,          1'b0, 5'b10100);
    drop_in("WAIT",   N_BIAS + 2,          1'b0, 5'b11000);
    drop_in("SETTLE", N_BIAS + IGNORE + 4, 1'b1, 5'b11000);
    drop_in("READY",  FAST_TO_READY + 3,   1'b1, 5'b11010);
    drop_in("FAIL",   N_TIMEOUT + 3,       1'b0, 5'b00001);
    $display("case 4: %s", errors == start_errors ? "PASS" : "FAIL");
  endtask

  // ------------------------------------------------------------------------
  // Case 5: reset
  // ------------------------------------------------------------------------
  task automatic case_reset();
    int start_errors = errors;
    int taken;

    $display("case 5: reset");

    // Asynchronous reset from READY, mid-cycle
    wake_up();
    osc_ok = 1'b1;
    wait_high("ready", FAST_TO_READY + 2, taken);
    #(PERIOD / 4) rst_n = 1'b0;
    #1;
    if (^{bias_en, det_en, pre, clk_det, ready, timeout} === 1'bx)
      fail("output X or Z in reset");
    expect_outputs(5'b00000, "in reset");

    step(3);
    expect_off("held in reset");

    // Release with enable low stays in OFF
    enable = 1'b0;
    osc_ok = 1'b0;
    rst_n  = 1'b1;
    step(3);
    expect_off("after reset release");

    // Asynchronous reset in BIAS opens the precharge at once
    wake_up();
    step(2);
    #(PERIOD / 4) rst_n = 1'b0;
    #1;
    expect_outputs(5'b00000, "in reset from BIAS");
    enable = 1'b0;
    step(2);
    rst_n = 1'b1;
    step(2);
    expect_off("after reset release from BIAS");
    $display("case 5: %s", errors == start_errors ? "PASS" : "FAIL");
  endtask

  // ------------------------------------------------------------------------
  // Case 6: gated clock idle in OFF
  // ------------------------------------------------------------------------
  task automatic case_idle();
    int start_errors = errors;
    int gated_before;
    int det_before;
    int cycle_before;

    $display("case 6: gated clock idle in OFF");
    step(2);
    gated_before = gated_edges;
    det_before   = det_edges;
    cycle_before = cycle;
    step(100);
    if (cycle - cycle_before != 100)
      fail("free-running clock did not run");
    if (gated_edges != gated_before)
      fail($sformatf("gated clock made %0d edges in OFF", gated_edges - gated_before));
    if (det_edges != det_before)
      fail($sformatf("clk_det made %0d edges in OFF", det_edges - det_before));

    // The gate opens on enable
    gated_before = gated_edges;
    wake_up();
    step(4);
    if (gated_edges - gated_before != 5)
      fail($sformatf("gated clock made %0d edges in 5 enabled cycles",
                     gated_edges - gated_before));

    power_down();
    $display("case 6: %s", errors == start_errors ? "PASS" : "FAIL");
  endtask

  // ------------------------------------------------------------------------
  // Sequence
  // ------------------------------------------------------------------------
  initial begin
    // Power-on reset with the clock running
    #1 rst_n = 1'b0;
    #(PERIOD * 2.5);
    if (^{bias_en, det_en, pre, clk_det, ready, timeout} === 1'bx)
      fail("output X or Z during power-on reset");
    expect_outputs(5'b00000, "power-on reset");
    rst_n = 1'b1;
    step(2);
    expect_off("after power-on reset");

    case_idle();
    case_normal();
    case_stale();
    case_timeout();
    case_drop();
    case_reset();

    if (errors == 0) begin
      $display("PASS applmv_seq_tb");
      $finish;
    end else begin
      $fatal(1, "FAIL applmv_seq_tb: %0d errors", errors);
    end
  end

  // Watchdog
  initial begin
    #(PERIOD * 2000);
    $fatal(1, "FAIL applmv_seq_tb: watchdog expired");
  end

endmodule
