module monitor_tb;
  timeunit 1fs;
  timeprecision 1fs;

  logic [3:0]  band = 4'd7;
  logic [7:0]  fine = 8'd75;
  logic [2:0]  ctle1, ctle2;
  logic        mute = 1'b0;
  logic [6:0]  delay = 7'd64;
  logic [63:0] trim = '0;
  logic [6:0]  monitor_delay;
  logic [7:0]  monitor_trim;
  logic        demux_rst = 1'b1;
  logic        clk250;
  logic [7:0]  dq, eq;
  logic [1:0]  mq;
  real         phase_error_ui;

  lane_model lane (.*);

  // SETTINGS
  // The monitor's codes are given as steps from data slicer 0's trim and delay code.
  real limit_us = 4.0;
  real settle_us = 1.0;
  int  value;
  int  trim_steps = 0;
  int  delay_steps = 0;

  initial begin
    void'($value$plusargs("limit_us=%f", limit_us));
    void'($value$plusargs("settle_us=%f", settle_us));
    if ($value$plusargs("band=%d", value)) band = 4'(value);
    if ($value$plusargs("fine=%d", value)) fine = 8'(value);
    if ($value$plusargs("delay=%d", value)) delay = 7'(value);
    if ($value$plusargs("trim=%d", value)) trim = {8{8'(value)}};
    void'($value$plusargs("trim_steps=%d", trim_steps));
    void'($value$plusargs("delay_steps=%d", delay_steps));
    if ($signed(trim[7:0]) + trim_steps < -128 || $signed(trim[7:0]) + trim_steps > 127)
      $fatal(1, "+trim_steps takes the monitor's trim past -128 to 127");
    if (int'(delay) + delay_steps < 0 || int'(delay) + delay_steps > 127)
      $fatal(1, "+delay_steps takes the monitor's delay code past 0 to 127");
    monitor_trim = 8'($signed(trim[7:0]) + trim_steps);
    monitor_delay = 7'(int'(delay) + delay_steps);
    ctle1 = 3'(int'(model_params::value("ctle", 0)));
    ctle2 = 3'(int'(model_params::value("ctle", 1)));
    #20ns demux_rst = 1'b0;
  end

  // COMPARISON
  // mq[k] is the monitor's decision of the cycle of dq[4k]. The bit before dq[0] is the last
  // word's dq[7], so that a monitor one UI early can be told from one that is only wrong.
  logic [6:0] history = '0;
  logic [7:0] last_dq = '0;
  longint     words = 0, checked = 0, errors = 0;
  longint     compared = 0, ones = 0, zeros = 0;
  longint     ones_differ = 0, zeros_differ = 0, equals_bit_before = 0;
  logic       data_bit, before_bit;

  always @(negedge clk250) begin
    words++;
    if ($realtime > settle_us * 1e9) begin
      for (int k = 0; k < 8; k++) begin
        checked++;
        errors += dq[k] != (history[6] ^ history[5]);
        history = {history[5:0], dq[k]};
      end
      for (int k = 0; k < 2; k++) begin
        data_bit = dq[4 * k];
        before_bit = k == 0 ? last_dq[7] : dq[3];
        compared++;
        if (data_bit) begin
          ones++;
          ones_differ += mq[k] != data_bit;
        end else begin
          zeros++;
          zeros_differ += mq[k] != data_bit;
        end
        equals_bit_before += mq[k] == before_bit;
      end
    end else
      for (int k = 0; k < 8; k++)
        history = {history[5:0], dq[k]};
    last_dq = dq;
  end

  // END
  initial begin
    #(limit_us * 1e9);
    $display("words = %0d", words);
    $display("bits_checked = %0d", checked);
    $display("bit_errors = %0d", errors);
    $display("monitor_trim = %0d", $signed(monitor_trim));
    $display("monitor_delay = %0d", monitor_delay);
    $display("monitor_compared = %0d", compared);
    $display("monitor_ones = %0d", ones);
    $display("monitor_zeros = %0d", zeros);
    $display("monitor_ones_differ = %0d", ones_differ);
    $display("monitor_zeros_differ = %0d", zeros_differ);
    $display("monitor_equals_bit_before = %0d", equals_bit_before);
    $display("simulated_us = %.3f", $realtime * 1e-9);
    $finish;
  end

endmodule
