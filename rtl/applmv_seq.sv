// ==============================================================================
// applmv_seq.sv   wake-up sequencer with gated register clock
// ==============================================================================

`timescale 1ns / 1ps

module applmv_seq #(
  parameter int N_BIAS    = 8,
  parameter int N_SETTLE  = 8,
  parameter int N_TIMEOUT = 48
) (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  logic osc_ok,
  output logic bias_en,
  output logic det_en,
  output logic pre,
  output logic clk_det,
  output logic ready,
  output logic timeout
);

  // WAIT cycles in which osc_ok is not looked at
  localparam int IGNORE = 3;

  localparam int COUNT_MAX  = (N_TIMEOUT > N_SETTLE) ? N_TIMEOUT : N_SETTLE;
  localparam int COUNT_BITS = $clog2(COUNT_MAX + 1);

  // Each output and the comparator clock enable is one state bit, so they
  // come straight from registers and cannot glitch on a state change. Bit 4
  // only tells SETTLE from WAIT.
  typedef enum logic [6:0] {
    OFF    = 7'b0000000,
    BIAS   = 7'b0100001,
    WAIT   = 7'b1000011,
    SETTLE = 7'b1010011,
    READY  = 7'b0000111,
    FAIL   = 7'b0001000
  } state_t;

  state_t                state;
  state_t                state_next;
  logic [COUNT_BITS-1:0] count;
  logic [COUNT_BITS-1:0] count_next;
  logic [2:0]            osc_sync;
  logic                  osc_seen;
  logic                  clock_enable;
  logic                  clk_gated;
  logic                  detector_enable;
  logic                  sync_rst_n;

  // Register clock gate
  assign clock_enable = enable | (state != OFF);

  sg13g2_lgcp_1 u_clock_gate (
    .GCLK (clk_gated),
    .CLK  (clk),
    .GATE (clock_enable)
  );

  // Comparator clock gate
  // The comparator clock runs in WAIT and SETTLE only. Its enable is a
  // state bit of its own, so stopping it leaves det_en and pre as they are.
  sg13g2_lgcp_1 u_detector_gate (
    .GCLK (clk_det),
    .CLK  (clk_gated),
    .GATE (detector_enable)
  );

  // osc_ok synchroniser
  // It is held in reset while det_en is low, so a latched osc_ok from an
  // earlier wake-up is gone before WAIT starts to look at it.
  assign sync_rst_n = rst_n & det_en;

  always_ff @(posedge clk_gated or negedge sync_rst_n) begin
    if (!sync_rst_n)
      osc_sync <= '0;
    else
      osc_sync <= {osc_sync[1:0], osc_ok};
  end

  // Two synchronised highs in a row, after the ignored cycles
  assign osc_seen = osc_sync[2] & osc_sync[1]
                  & (count >= COUNT_BITS'(N_BIAS + IGNORE + 1));

  // Next state
  always_comb begin
    state_next = state;
    count_next = count + 1'b1;

    case (state)
      OFF: begin
        count_next = '0;
        if (enable)
          state_next = BIAS;
      end

      BIAS:
        if (count == COUNT_BITS'(N_BIAS - 1))
          state_next = WAIT;

      // count runs on from BIAS, so the timeout is measured from bias_en
      WAIT:
        if (osc_seen) begin
          state_next = SETTLE;
          count_next = '0;
        end else if (count == COUNT_BITS'(N_TIMEOUT - 1)) begin
          state_next = FAIL;
        end

      SETTLE:
        if (count == COUNT_BITS'(N_SETTLE - 1))
          state_next = READY;

      READY, FAIL:
        count_next = count;

      default: begin
        state_next = OFF;
        count_next = '0;
      end
    endcase

    if (!enable) begin
      state_next = OFF;
      count_next = '0;
    end
  end

  // State registers
  always_ff @(posedge clk_gated or negedge rst_n) begin
    if (!rst_n) begin
      state <= OFF;
      count <= '0;
    end else begin
      state <= state_next;
      count <= count_next;
    end
  end

  // Outputs
  assign bias_en         = state[0];
  assign det_en          = state[1];
  assign ready           = state[2];
  assign timeout         = state[3];
  assign pre             = state[5];
  assign detector_enable = state[6];

endmodule
