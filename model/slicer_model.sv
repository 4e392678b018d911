// StrongARM slicer as offset, trim, hysteresis, noise and sensitivity.
module slicer_model #(
  parameter int INDEX = 0           // data 0 to 3, edge 0 to 3, then the monitor
) (
  input  logic             clock,
  input  real              v,
  input  logic signed [7:0] trim,
  output logic             decision
);
  timeunit 1fs;
  timeprecision 1fs;

  real offset, trim_step, hysteresis, noise, sensitivity;
  longint noise_state;

  // NOISE
  function automatic real uniform();
    noise_state ^= noise_state << 13;
    noise_state ^= noise_state >> 7;
    noise_state ^= noise_state << 17;
    return (real'(noise_state[52:1]) + 0.5) / 4503599627370496.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  initial begin
    longint seed;
    seed = 1;
    void'($value$plusargs("noise_seed=%d", seed));
    noise_state = 64'h9E3779B97F4A7C15 ^ (seed * 64'd1000003 + INDEX * 64'd7919);
    offset = model_params::slicer_offset(INDEX);
    trim_step = model_params::value("slicer_trim_step_v");
    hysteresis = model_params::value("slicer_hysteresis_v");
    noise = model_params::value("slicer_noise_v");
    sensitivity = model_params::value("slicer_sensitivity_v");
    decision = 1'b0;
  end

  // DECISION
  // The threshold moves by the hysteresis in the direction that repeats the last decision, and
  // an input within the sensitivity of it is decided by the noise alone.
  real code, threshold, draw, input_v;

  always @(posedge clock) begin
    code = $isunknown(trim) ? 0.0 : real'(trim);
    threshold = offset + code * trim_step + (decision ? -hysteresis : hysteresis);
    draw = gaussian();
    input_v = v - threshold;
    if (input_v < sensitivity && input_v > -sensitivity)
      decision <= draw > 0.0;
    else
      decision <= input_v + noise * draw > 0.0;
  end

endmodule
