// ==============================================================================
// model_tb.sv   receive testbench of the applmv real-number model
// ==============================================================================

`timescale 1ns / 1ps

module model_tb;

  localparam real PI            = 3.14159265358979;
  localparam real PERIOD        = 31.25;
  localparam real SKEW          = 2.0;
  localparam real READY_LIMIT   = 5000.0;
  localparam real STIMULUS_STEP = 0.1;
  localparam real SAMPLE_STEP   = 1.0;

  logic clk    = 1'b0;
  logic rst_n  = 1'b1;
  logic enable = 1'b0;
  real  rf_in  = 0.0;
  real  vtune  = 0.6;
  real  ibias  = 10.0e-6;
  real  if_p;
  real  if_n;
  real  idd;
  logic ready;
  logic timeout;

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

  always #(PERIOD / 2) clk = ~clk;

  // ============================================================================
  // Options
  // ============================================================================

  real f_if      = 2.0e6;
  real amplitude = 1.0e-3;
  real settle    = 0.5e-6;
  real span      = 2.0e-6;
  bit  options   = 1'b0;

  task automatic option(input string name, inout real value, input bit zero_allowed);
    string text;
    real   parsed;
    string rest;
    if (!$value$plusargs({name, "=%s"}, text))
      return;
    if ($sscanf(text, "%g%s", parsed, rest) != 1 || parsed != parsed
        || parsed > 1.0e300 || parsed < (zero_allowed ? 0.0 : 1.0e-300))
      $fatal(1, "model_tb: +%s=%s is not a valid value", name, text);
    value = parsed;
  endtask

  // ============================================================================
  // Tone
  // ============================================================================

  realtime t_on;
  bit      tone = 1'b0;

  always begin
    wait (tone);
    while (tone) begin
      rf_in = amplitude * $cos(2.0 * PI * f_if * ($realtime - t_on) * 1.0e-9);
      #(STIMULUS_STEP);
    end
    rf_in = 0.0;
  end

  // ============================================================================
  // Run
  // ============================================================================

  realtime t_enable;
  realtime t_ready;
  realtime t_start;
  real     sample_period;
  real     in_phase;
  real     quadrature;
  real     phase;
  real     difference;
  real     if_amplitude;
  real     idd_rx;
  real     idd_pd;
  int      periods;
  int      per_period;
  int      count;

  always @(posedge ready)
    t_ready = $realtime;

  initial begin
    option("f_if", f_if, 1'b0);
    option("amplitude", amplitude, 1'b0);
    option("settle", settle, 1'b1);
    option("span", span, 1'b0);
    options = 1'b1;

    // Whole IF periods, sampled between model steps
    periods    = $rtoi(span * f_if + 0.5);
    per_period = $rtoi(1.0e9 / (f_if * SAMPLE_STEP) + 0.5);
    if (periods < 1 || per_period < 16)
      $fatal(1, "model_tb: span %g s holds no whole period of %g Hz at %g ns samples",
             span, f_if, SAMPLE_STEP);
    sample_period = 1.0e9 / f_if / per_period;

    // Reset
    #1 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #(SKEW) rst_n = 1'b1;
    repeat (2) @(posedge clk);

    // Wake-up
    #(SKEW) enable = 1'b1;
    t_enable = $realtime;
    while (ready !== 1'b1) begin
      @(negedge clk);
      if (timeout === 1'b1)
        $fatal(1, "model_tb: timeout %0.1f ns after enable", $realtime - t_enable);
      if ($realtime - t_enable > READY_LIMIT)
        $fatal(1, "model_tb: no ready within %0.1f ns of enable", READY_LIMIT);
    end
    idd_rx = idd;

    // Tone at LO + f_if, written as its envelope at the pin
    @(posedge clk);
    t_on = $realtime;
    tone = 1'b1;
    t_start = $ceil(t_on + settle * 1.0e9);

    // Correlation over whole periods
    in_phase   = 0.0;
    quadrature = 0.0;
    count      = periods * per_period;
    for (int k = 0; k < count; k++) begin
      #(t_start + (k + 0.5) * sample_period - $realtime);
      if (ready !== 1'b1)
        $fatal(1, "model_tb: ready fell while receiving");
      phase      = 2.0 * PI * f_if * ($realtime - t_on) * 1.0e-9;
      difference = if_p - if_n;
      in_phase   = in_phase + difference * $cos(phase);
      quadrature = quadrature + difference * $sin(phase);
    end
    tone = 1'b0;
    if_amplitude = 2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature) / count;
    if (!(if_amplitude > 0.0))
      $fatal(1, "model_tb: no IF at the output");

    // Power-down
    @(posedge clk);
    #(SKEW) enable = 1'b0;
    repeat (4) @(posedge clk);
    #(SKEW);
    if ({ready, timeout, dut.bias_en, dut.det_en, dut.pre} !== 5'b00000)
      $fatal(1, "model_tb: sequencer not OFF after enable dropped");
    idd_pd = idd;

    $display("gain_db = %.6f", 20.0 * $log10(if_amplitude / amplitude));
    $display("t_ready_us = %.6f", (t_ready - t_enable) * 1.0e-3);
    $display("idd_rx_ma = %.6f", idd_rx * 1.0e3);
    $display("idd_pd_ua = %.6f", idd_pd * 1.0e6);
    $finish;
  end

  // Watchdog
  initial begin
    wait (options);
    #(READY_LIMIT + 1.0e9 * (settle + span) + 1000.0 * PERIOD);
    $fatal(1, "model_tb: watchdog expired");
  end

endmodule
