module tx_tb;
  timeunit 1fs;
  timeprecision 1fs;

  real    ui_s, victim_time_s, aggressor_a_time_s, aggressor_b_time_s;
  real    origin_s, stepped_origin_s, step_at_s;
  longint count;
  logic   victim_bit, aggressor_a_bit, aggressor_b_bit;

  tx_model tx (
    .ui_s(ui_s), .count(count),
    .victim_time_s(victim_time_s), .victim_bit(victim_bit),
    .aggressor_a_time_s(aggressor_a_time_s), .aggressor_a_bit(aggressor_a_bit),
    .aggressor_b_time_s(aggressor_b_time_s), .aggressor_b_bit(aggressor_b_bit),
    .origin_s(origin_s), .stepped_origin_s(stepped_origin_s), .step_at_s(step_at_s)
  );

  // VICTIM TIMING
  // Each boundary is compared with its place on the bit grid.
  int  bits = 4000;
  int  seen = 0;
  real error_s, sum_s = 0.0, square_s2 = 0.0;

  initial void'($value$plusargs("bits=%d", bits));

  always @(count)
    if (victim_time_s > 0.0) begin
      error_s = victim_time_s - (origin_s + $floor((victim_time_s - origin_s) / ui_s + 0.5) * ui_s);
      sum_s += error_s;
      square_s2 += error_s * error_s;
      if (++seen == bits) begin
        $display("jitter_mean_s = %.6e", sum_s / bits);
        $display("jitter_rms_s = %.6e", $sqrt(square_s2 / bits));
        $display("ui_s = %.12e", ui_s);
        $finish;
      end
    end

endmodule
