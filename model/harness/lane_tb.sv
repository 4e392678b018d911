module lane_tb;
  timeunit 1fs;
  timeprecision 1fs;

  logic [3:0]  band = 4'd7;
  logic [7:0]  fine = 8'd75;
  logic [2:0]  ctle1, ctle2;
  logic        mute = 1'b0;
  logic [6:0]  delay = 7'd64;
  logic [63:0] trim = '0;
  logic [6:0]  monitor_delay = 7'd64;
  logic [7:0]  monitor_trim = '0;
  logic        demux_rst = 1'b1;
  logic        clk250;
  logic [7:0]  dq, eq;
  logic [1:0]  mq;
  real         phase_error_ui;

  lane_model lane (.*);

  // SETTINGS
  real limit_us = 4.0;
  real settle_us = 1.0;
  int  value;

  initial begin
    void'($value$plusargs("limit_us=%f", limit_us));
    void'($value$plusargs("settle_us=%f", settle_us));
    if ($value$plusargs("band=%d", value)) band = 4'(value);
    if ($value$plusargs("fine=%d", value)) fine = 8'(value);
    if ($value$plusargs("delay=%d", value)) delay = 7'(value);
    if ($value$plusargs("mute=%d", value)) mute = 1'(value);
    ctle1 = 3'(int'(model_params::value("ctle", 0)));
    ctle2 = 3'(int'(model_params::value("ctle", 1)));
    if ($value$plusargs("ctle1=%d", value)) ctle1 = 3'(value);
    if ($value$plusargs("ctle2=%d", value)) ctle2 = 3'(value);
    #20ns demux_rst = 1'b0;
  end

  // PRBS7 CHECK
  // Each received bit must equal b[n - 7] ^ b[n - 6] of the bits before it.
  logic [6:0] history = '0;
  logic [7:0] last_dq = '0, last_eq = '0;
  longint     checked = 0, errors = 0, words = 0, ones = 0;
  longint     edge_same = 0, edge_next = 0;
  real        error_sum = 0.0, error_square = 0.0;
  longint     error_count = 0;

  always @(negedge clk250) begin
    words++;
    for (int k = 0; k < 8; k++) begin
      if ($realtime > settle_us * 1e9) begin
        checked++;
        ones += dq[k];
        if (dq[k] != (history[6] ^ history[5]))
          errors++;
      end
      history = {history[5:0], dq[k]};
    end
    // eq[k] lies between dq[k] and dq[k + 1], and eq[7] of a word reaches into the next word
    if ($realtime > settle_us * 1e9) begin
      for (int k = 0; k < 8; k++) begin
        edge_same += last_eq[k] == last_dq[k];
        edge_next += last_eq[k] == (k < 7 ? last_dq[k + 1] : dq[0]);
      end
      error_sum += phase_error_ui;
      error_square += phase_error_ui * phase_error_ui;
      error_count++;
    end
    last_dq = dq;
    last_eq = eq;
  end

  // END
  initial begin
    #(limit_us * 1e9);
    $display("words = %0d", words);
    $display("bits_checked = %0d", checked);
    $display("bit_errors = %0d", errors);
    $display("ones = %0d", ones);
    $display("edge_equals_bit_before = %0d", edge_same);
    $display("edge_equals_bit_after = %0d", edge_next);
    $display("phase_error_mean_ui = %.4f", error_count ? error_sum / error_count : 0.0);
    $display("simulated_us = %.3f", $realtime * 1e-9);
    $finish;
  end

endmodule
