// ==============================================================================
// applmv_model.sv   real-number model of the applmv front end
// ==============================================================================

`timescale 1ns / 1ps

module applmv_model #(
  parameter real   STEP_NS           = 1.0,
  parameter string PARAMETER_PLUSARG = "params"
) (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  real  rf_in,
  input  real  vtune,
  input  real  ibias,
  output real  if_p,
  output real  if_n,
  output real  idd,
  output logic ready,
  output logic timeout
);

  localparam real PI              = 3.14159265358979;
  localparam real IBIAS_MIN       = 5.0e-6;
  localparam int  PARAMETER_COUNT = 12;

  // ============================================================================
  // Parameters
  // ============================================================================

  real gm_s;
  real rl_ohm;
  real a_buffer;
  real f_pole_hz;
  real if_cm_v;
  real i_stage_a;
  real a_lo_v;
  real t_delay_s;
  real tau_start_s;
  real a_threshold_v;
  real idd_rx_a;
  real idd_pd_a;

  string names [PARAMETER_COUNT] = '{"gm_s", "rl_ohm", "a_buffer", "f_pole_hz", "if_cm_v",
                                     "i_stage_a", "a_lo_v", "t_delay_s", "tau_start_s",
                                     "a_threshold_v", "idd_rx_a", "idd_pd_a"};

  function automatic int index_of(input string name);
    for (int i = 0; i < PARAMETER_COUNT; i++)
      if (names[i] == name)
        return i;
    return -1;
  endfunction

  function automatic bit finite(input real value);
    return value == value && value < 1.0e300 && value > -1.0e300;
  endfunction

  task automatic read_parameters();
    string path;
    string line;
    string name;
    string text;
    string rest;
    real   value;
    real   values [PARAMETER_COUNT];
    int    seen   [PARAMETER_COUNT];
    int    file;
    int    number;
    int    fields;
    int    index;

    if (!$value$plusargs({PARAMETER_PLUSARG, "=%s"}, path))
      $fatal(1, "applmv_model: no +%s=PATH", PARAMETER_PLUSARG);
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "applmv_model: cannot open %s", path);

    foreach (seen[i])
      seen[i] = 0;

    number = 0;
    while ($fgets(line, file) > 0) begin
      number++;

      // Comment and blank lines
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          if (i == 0)
            line = "";
          else
            line = line.substr(0, i - 1);
          break;
        end
      name   = "";
      text   = "";
      rest   = "";
      fields = $sscanf(line, "%s %s %s", name, text, rest);
      if (fields <= 0 || name == "")
        continue;

      // Name and value
      if (fields != 2)
        $fatal(1, "applmv_model: %s line %0d is not 'name value'", path, number);
      index = index_of(name);
      if (index < 0)
        $fatal(1, "applmv_model: %s line %0d: unknown name %s", path, number, name);
      if (seen[index] != 0)
        $fatal(1, "applmv_model: %s line %0d: %s repeated", path, number, name);
      if ($sscanf(text, "%g%s", value, rest) != 1 || !finite(value))
        $fatal(1, "applmv_model: %s line %0d: %s is not a finite number", path, number, text);
      values[index] = value;
      seen[index]   = 1;
    end
    $fclose(file);

    foreach (seen[i])
      if (seen[i] == 0)
        $fatal(1, "applmv_model: %s has no %s", path, names[i]);

    gm_s          = values[0];
    rl_ohm        = values[1];
    a_buffer      = values[2];
    f_pole_hz     = values[3];
    if_cm_v       = values[4];
    i_stage_a     = values[5];
    a_lo_v        = values[6];
    t_delay_s     = values[7];
    tau_start_s   = values[8];
    a_threshold_v = values[9];
    idd_rx_a      = values[10];
    idd_pd_a      = values[11];

    // Values the equations divide by
    if (f_pole_hz <= 0.0 || i_stage_a <= 0.0 || a_lo_v <= 0.0 || tau_start_s <= 0.0)
      $fatal(1, "applmv_model: %s: f_pole_hz, i_stage_a, a_lo_v and tau_start_s must be positive",
             path);
    if (t_delay_s < 0.0)
      $fatal(1, "applmv_model: %s: t_delay_s is negative", path);
  endtask

  // ============================================================================
  // Sequencer
  // ============================================================================

  logic bias_en;
  logic det_en;
  logic pre;
  logic clk_det;
  logic osc_ok;

  applmv_seq sequencer (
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

  // ============================================================================
  // LO envelope
  // ============================================================================

  // vtune sets only the LO, to which rf_in is already referred, so it is not
  // read. Without the reference current the stage has no bias at all.
  logic biased;
  real  t_release;

  assign biased = bias_en & (ibias >= IBIAS_MIN);

  always @(posedge biased)
    t_release = $realtime * 1.0e-9;

  function automatic real lo_amplitude(input real t);
    real t_rise;
    if (biased !== 1'b1)
      return 0.0;
    t_rise = t - t_release - t_delay_s;
    return t_rise > 0.0 ? a_lo_v * (1.0 - $exp(-t_rise / tau_start_s)) : 0.0;
  endfunction

  // ============================================================================
  // osc_ok detector
  // ============================================================================

  always @(posedge clk_det or negedge det_en)
    if (!det_en)
      osc_ok <= 1'b0;
    else
      osc_ok <= lo_amplitude($realtime * 1.0e-9) >= a_threshold_v;

  // ============================================================================
  // RF to IF and supply
  // ============================================================================

  real alpha;
  real a_lo;
  real i_rf;
  real v_d;
  real v_pole;
  real v_if;

  initial begin
    read_parameters();
    alpha  = 1.0 - $exp(-2.0 * PI * f_pole_hz * STEP_NS * 1.0e-9);
    v_pole = 0.0;

    forever begin
      // Drain voltage, switching gain scaled by the LO
      a_lo = lo_amplitude($realtime * 1.0e-9);
      i_rf = i_stage_a * $tanh(gm_s * rf_in / i_stage_a);
      v_d  = 2.0 / PI * rl_ohm * i_rf * (a_lo / a_lo_v);

      // IF pole, exact for an input held over the step
      v_pole = v_pole + alpha * (v_d - v_pole);
      v_if   = a_buffer * v_pole;

      // Outputs
      if (biased === 1'b1) begin
        if_p = if_cm_v + v_if / 2.0;
        if_n = if_cm_v - v_if / 2.0;
        idd  = idd_rx_a;
      end else begin
        if_p = 0.0;
        if_n = 0.0;
        idd  = idd_pd_a;
      end

      #(STEP_NS);
    end
  end

endmodule
