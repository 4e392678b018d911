module slicer_tb;
  timeunit 1fs;
  timeprecision 1fs;

  localparam int SLICERS = 9;

  logic              clock = 1'b0;
  real               v = 0.0;
  logic signed [7:0] trim = '0;
  logic [SLICERS-1:0] decision;

  for (genvar k = 0; k < SLICERS; k++) begin : slicer
    slicer_model #(.INDEX(k)) decide (.clock(clock), .v(v), .trim(trim), .decision(decision[k]));
  end

  // SETTINGS
  int  index = 0;
  int  code = 0;
  real range_v = 0.5;
  real level_v;
  int  trials = 2000;

  task automatic strobe(input real input_v);
    v = input_v;
    #250ps clock = 1'b1;
    #250ps clock = 1'b0;
  endtask

  // TRIALS
  // Each trial follows a large input of known sign, so that the previous decision is set, as
  // the offset deck does.
  initial begin
    real threshold [2];
    real low, high, middle;
    int  ones;
    void'($value$plusargs("slicer=%d", index));
    void'($value$plusargs("trim=%d", code));
    if (index < 0 || index >= SLICERS || code < -128 || code > 127)
      $fatal(1, "+slicer must be 0 to 8 and +trim -128 to 127");
    trim = 8'(code);

    // share of ones at one input, after alternating previous decisions
    if ($value$plusargs("level_v=%f", level_v)) begin
      void'($value$plusargs("trials=%d", trials));
      ones = 0;
      for (int n = 0; n < trials; n++) begin
        strobe(n % 2 ? range_v : -range_v);
        strobe(level_v);
        ones += decision[index];
      end
      $display("ones_fraction = %.6f", real'(ones) / trials);
      $finish;
    end

    // threshold after each previous decision, by bisection to 0.1 uV
    for (int previous = 0; previous < 2; previous++) begin
      low = -range_v;
      high = range_v;
      while (high - low > 1e-7) begin
        middle = 0.5 * (low + high);
        strobe(previous ? range_v : -range_v);
        strobe(middle);
        if (decision[index])
          high = middle;
        else
          low = middle;
      end
      threshold[previous] = 0.5 * (low + high);
    end
    $display("threshold_after_zero_v = %.7e", threshold[0]);
    $display("threshold_after_one_v = %.7e", threshold[1]);
    $display("offset_v = %.7e", 0.5 * (threshold[0] + threshold[1]));
    $display("hysteresis_v = %.7e", 0.5 * (threshold[0] - threshold[1]));
    $finish;
  end

endmodule
