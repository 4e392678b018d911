`timescale 1ps/1fs
// Jitter-tolerance harness: train from reset, then track sinusoidal jitter while locked.
module jtol;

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
  logic [7:0]  monitor_trim;
  logic [6:0]  monitor_delay;
  logic [1:0]  mq;
  real         phase_error_ui;

  rx_logic dut (
    .clk250(clk250), .ref_clk(ref_clk), .rst_n(rst_n), .dq(dq), .eq(eq), .mq(mq),
    .bus_write(bus_write), .bus_addr(bus_addr), .bus_wdata(bus_wdata), .bus_rdata(bus_rdata),
    .word_clk(word_clk), .word(word), .locked(locked), .demux_rst(demux_rst),
    .band(band), .fine(fine), .ctle1(ctle1), .ctle2(ctle2), .mute(mute), .delay(delay), .trim(trim),
    .monitor_trim(monitor_trim), .monitor_delay(monitor_delay)
  );

  lane_model lane (
    .band(band), .fine(fine), .ctle1(ctle1), .ctle2(ctle2), .mute(mute), .delay(delay), .trim(trim),
    .monitor_delay(monitor_delay), .monitor_trim(monitor_trim), .demux_rst(demux_rst), .clk250(clk250),
    .dq(dq), .eq(eq), .mq(mq), .phase_error_ui(phase_error_ui)
  );

  // REFERENCE, 62.5 MHz
  real ref_phase_ps = 0.0;

  initial begin
    void'($value$plusargs("ref_phase_ps=%f", ref_phase_ps));
    #(ref_phase_ps);
    forever #8000 ref_clk = ~ref_clk;
  end

  // SETTINGS
  int  ctle1_code = 0, ctle2_code = 0, delay_code = 64;
  real limit_us = 100.0;
  real sj_at_us = 0.0;
  real sj_mhz = 1.0;
  int  settle_periods = 1;
  int  periods = 4;

  initial begin
    void'($value$plusargs("ctle1=%d", ctle1_code));
    void'($value$plusargs("ctle2=%d", ctle2_code));
    void'($value$plusargs("delay=%d", delay_code));
    void'($value$plusargs("limit_us=%f", limit_us));
    void'($value$plusargs("sj_mhz=%f", sj_mhz));
    void'($value$plusargs("settle_periods=%d", settle_periods));
    void'($value$plusargs("periods=%d", periods));
    if (ctle1_code < 0 || ctle1_code > 7 || ctle2_code < 0 || ctle2_code > 7 || delay_code < 0 || delay_code > 127)
      $fatal(1, "ctle1, ctle2 must be 0 to 7 and delay 0 to 127");
    if (limit_us <= 0.0 || sj_mhz <= 0.0 || settle_periods < 0 || periods < 1)
      $fatal(1, "limit_us and sj_mhz must be positive, settle_periods not negative and periods at least 1");
    // The transmitter starts its jitter at +sj_at_us, and this harness moves that start to the
    // lock. It must therefore lie beyond the limit, or the jitter would run during training.
    if (!$value$plusargs("sj_at_us=%f", sj_at_us) || sj_at_us < limit_us)
      $fatal(1, "give +sj_at_us at or beyond +limit_us, so that the jitter waits for the lock");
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
  initial begin
    #1 rst_n = 1'b0;
    #100000;
    rst_n = 1'b1;
    repeat (4) @(posedge word_clk);
    write_register(6'd18, 32'(ctle1_code));
    write_register(6'd19, 32'(ctle2_code));
    write_register(6'd20, 32'(delay_code));
  end

  // TRACKING ERROR
  bit     recording = 1'b0;
  bit     held = 1'b1;
  real    early_ui = 0.0, late_ui = 0.0;
  longint samples = 0;
  longint words = 0;

  always @(phase_error_ui)
    if (recording) begin
      if (samples == 0 || phase_error_ui < early_ui) early_ui = phase_error_ui;
      if (samples == 0 || phase_error_ui > late_ui) late_ui = phase_error_ui;
      samples++;
    end

  always @(posedge word_clk)
    if (recording) begin
      words++;
      if (!locked) held = 1'b0;
    end

  // LOCK, THEN JITTER
  real         lock_time_us = -1.0;
  logic [31:0] errors_before;
  logic [7:0]  relocks_before;
  real         period_ps;

  initial begin
    fork
      begin
        @(posedge locked);
        lock_time_us = $realtime / 1e6;
      end
      #(limit_us * 1e6);
    join_any

    if (lock_time_us >= 0.0) begin
      period_ps = 1e6 / sj_mhz;
      @(posedge word_clk);
      lane.tx.sj_start_s = $realtime * 1e-12;
      #(settle_periods * period_ps);
      @(posedge word_clk);
      errors_before = dut.error_count;
      relocks_before = dut.relocks;
      recording = 1'b1;
      #(periods * period_ps);
      @(posedge word_clk);
      recording = 1'b0;
    end

    $display("lock_time_us = %.3f", lock_time_us < 0 ? limit_us : lock_time_us);
    $display("locked = %0d", lock_time_us >= 0);
    $display("held_lock = %0d", lock_time_us >= 0 && held && dut.relocks == relocks_before);
    $display("synced = %0d", dut.synced);
    $display("bits = %0d", 32 * words);
    $display("bit_errors = %0d", lock_time_us >= 0 ? dut.error_count - errors_before : 0);
    $display("early_ui = %.6f", early_ui);
    $display("late_ui = %.6f", late_ui);
    $display("phase_samples = %0d", samples);
    $display("crossing_ps = %.4f", lane.crossing_s * 1e12);
    $display("band = %0d", band);
    $display("fine = %0d", fine);
    $display("delay = %0d", delay);
    $display("ctle1 = %0d", ctle1);
    $display("ctle2 = %0d", ctle2);
    $finish;
  end

endmodule
