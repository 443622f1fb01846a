// ==============================================================================
// applmv_reset_tb.sv   unknown outputs of the model through reset
// ==============================================================================

`timescale 1ns / 1ps

module applmv_reset_tb;

  localparam real PERIOD         = 31.25;
  localparam int  RESET_CYCLES   = 4;
  localparam int  RELEASE_CYCLES = 16;
  localparam int  COUNT          = 9;

  logic clk = 1'b0;
  logic rst_n;
  logic enable;
  real  rf_in = 0.0;
  real  vtune = 0.6;
  real  ibias = 10.0e-6;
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
  // Samples
  // ============================================================================

  string names [COUNT] = '{"ready", "timeout", "bias_en", "det_en", "pre", "clk_det", "if_p",
                           "if_n", "idd"};
  bit    unknown [COUNT];

  function automatic bit not_finite(input real value);
    return !(value == value && value < 1.0e300 && value > -1.0e300);
  endfunction

  // Each output on its own, because Icarus 13 reports any concatenation as unknown
  task automatic sample();
    unknown[0] |= $isunknown(ready);
    unknown[1] |= $isunknown(timeout);
    unknown[2] |= $isunknown(dut.bias_en);
    unknown[3] |= $isunknown(dut.det_en);
    unknown[4] |= $isunknown(dut.pre);
    unknown[5] |= $isunknown(dut.clk_det);
    unknown[6] |= not_finite(if_p);
    unknown[7] |= not_finite(if_n);
    unknown[8] |= not_finite(idd);
  endtask

  // ============================================================================
  // Sequence
  // ============================================================================

  int total;

  initial begin
    rst_n  = 1'b0;
    enable = 1'b0;
    foreach (unknown[i])
      unknown[i] = 1'b0;

    // In reset from the first clock edge
    @(posedge clk);
    repeat (2 * RESET_CYCLES) begin
      #1 sample();
      @(clk);
    end

    // Release between clock edges, enable still low
    #(PERIOD / 4) rst_n = 1'b1;
    repeat (2 * RELEASE_CYCLES) begin
      @(clk);
      #1 sample();
    end

    total = 0;
    for (int i = 0; i < COUNT; i++)
      if (unknown[i]) begin
        total++;
        $display("unknown after reset: %s", names[i]);
      end
    $display("unknown_outputs = %0d", total);
    $finish;
  end

endmodule
