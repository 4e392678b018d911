// Switched-load delay on the data-slicer clocks, a table over its 128 codes.
module delay_model (
  input  logic [6:0] code,
  output real        delay_s,
  output real        middle_delay_s   // code 64, where the edge clocks' own cell is held
);
  timeunit 1fs;
  timeprecision 1fs;

  real table_s [128];

  // A clock may not sample before its own ring edge, so delay plus aperture must not be negative.
  initial begin
    for (int k = 0; k < 128; k++) begin
      table_s[k] = model_params::value("delay_s", k);
      if (table_s[k] + model_params::value("slicer_aperture_s") < 0.0)
        $fatal(1, "delay_s[%0d] plus slicer_aperture_s is negative", k);
    end
    middle_delay_s = table_s[64];
    delay_s = table_s[$isunknown(code) ? 64 : code];
  end

  always @(code)
    delay_s = table_s[$isunknown(code) ? 64 : code];

endmodule
