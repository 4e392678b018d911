`timescale 1ps/1fs
// Training harness: the logic around the lane model from reset to lock.
module train;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        bus_write = 1'b0;
  logic [5:0]  bus_addr = '0;
  logic [31:0] bus_wdata = '0;
  logic [31:0] bus_rdata;
  logic        word_clk, locked, demux_rst, mute, clk250;
  logic [31:0] word;
  logic [3:0]  band;
  logic [7:0]  fine, dq, eq;
  logic [2:0]  ctle1, ctle2;
  logic [6:0]  delay;
  logic [63:0] trim;
  real         phase_error_ui;

  rx_logic dut (
    .clk250(clk250), .ref_clk(ref_clk), .rst_n(rst_n), .dq(dq), .eq(eq),
    .bus_write(bus_write), .bus_addr(bus_addr), .bus_wdata(bus_wdata), .bus_rdata(bus_rdata),
    .word_clk(word_clk), .word(word), .locked(locked), .demux_rst(demux_rst),
    .band(band), .fine(fine), .ctle1(ctle1), .ctle2(ctle2), .mute(mute), .delay(delay), .trim(trim)
  );

  lane_model lane (
    .band(band), .fine(fine), .ctle1(ctle1), .ctle2(ctle2), .mute(mute), .delay(delay), .trim(trim),
    .demux_rst(demux_rst), .clk250(clk250), .dq(dq), .eq(eq), .phase_error_ui(phase_error_ui)
  );

  // REFERENCE, 62.5 MHz
  real ref_phase_ps = 0.0;

  initial begin
    void'($value$plusargs("ref_phase_ps=%f", ref_phase_ps));
    #(ref_phase_ps);
    forever #8000 ref_clk = ~ref_clk;
  end

  // SETTINGS
  int    ctle1_code = 0, ctle2_code = 0, delay_code = 64;
  real   limit_us = 60.0;
  string trace_file;
  int    trace = 0;
  real   lock_time_us = -1.0;

  initial begin
    void'($value$plusargs("ctle1=%d", ctle1_code));
    void'($value$plusargs("ctle2=%d", ctle2_code));
    void'($value$plusargs("delay=%d", delay_code));
    void'($value$plusargs("limit_us=%f", limit_us));
    if (ctle1_code < 0 || ctle1_code > 7 || ctle2_code < 0 || ctle2_code > 7 || delay_code < 0 || delay_code > 127)
      $fatal(1, "ctle1, ctle2 must be 0 to 7 and delay 0 to 127");
    if (limit_us <= 0.0)
      $fatal(1, "limit_us must be positive");
    if ($value$plusargs("trace=%s", trace_file)) begin
      trace = $fopen(trace_file, "w");
      if (trace == 0)
        $fatal(1, "cannot write %s", trace_file);
      $fwrite(trace, "time_us,state,band,fine,phase_error_ui\n");
    end
  end

  task automatic write_register(input logic [5:0] address, input logic [31:0] data);
    @(negedge word_clk);
    bus_addr  = address;
    bus_wdata = data;
    bus_write = 1'b1;
    @(negedge word_clk);
    bus_write = 1'b0;
  endtask

  // RESET AND HOST WRITES
  // Reset falls after time zero, so that every asynchronous reset sees an edge.
  initial begin
    #1 rst_n = 1'b0;
    #100000;
    rst_n = 1'b1;
    repeat (4) @(posedge word_clk);
    write_register(6'd18, 32'(ctle1_code));
    write_register(6'd19, 32'(ctle2_code));
    write_register(6'd20, 32'(delay_code));
  end

  // TRACE
  initial
    if (trace != 0 || $test$plusargs("trace="))
      forever begin
        #100000;
        if (trace != 0)
          $fwrite(trace, "%.1f,%0d,%0d,%0d,%.4f\n", $realtime / 1e6, dut.state, band, fine, phase_error_ui);
      end

  // END
  initial begin
    fork
      begin
        @(posedge locked);
        lock_time_us = $realtime / 1e6;
      end
      #(limit_us * 1e6);
    join_any
    if (trace != 0)
      $fclose(trace);
    $display("lock_time_us = %.3f", lock_time_us < 0 ? limit_us : lock_time_us);
    $display("locked = %0d", lock_time_us >= 0);
    $display("error_code = %0d", dut.error_code);
    $display("band = %0d", band);
    $display("fine = %0d", fine);
    $display("trim_d0 = %0d", $signed(trim[7:0]));
    $display("trim_d1 = %0d", $signed(trim[15:8]));
    $display("trim_d2 = %0d", $signed(trim[23:16]));
    $display("trim_d3 = %0d", $signed(trim[31:24]));
    $display("trim_e0 = %0d", $signed(trim[39:32]));
    $display("trim_e1 = %0d", $signed(trim[47:40]));
    $display("trim_e2 = %0d", $signed(trim[55:48]));
    $display("trim_e3 = %0d", $signed(trim[63:56]));
    $display("delay = %0d", delay);
    $display("ctle1 = %0d", ctle1);
    $display("ctle2 = %0d", ctle2);
    $finish;
  end

endmodule
