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

  // CLOCK CEILING
  // The codes change on the word clock, so the ring's frequency read at every clk250 edge
  // covers every code that the logic drove while clk250 ran.
  real clk250_max_hz = 0.0;

  always @(posedge clk250)
    if (lane.ring.frequency_hz / 2.0 > clk250_max_hz)
      clk250_max_hz = lane.ring.frequency_hz / 2.0;

  // DATA CODES AND PHASE DURING THE SCAN
  // The scan moves only the monitor, so the data and edge trims, the data delay, the band and the
  // CDR's gear must hold while it is busy, and the CDR's phase error is followed throughout.
  real         scan_phase_max_ui = 0.0;
  logic        scan_codes_moved = 1'b0;
  logic        scan_seen = 1'b0;
  logic [63:0] scan_trims;
  logic [6:0]  scan_delay;
  logic [3:0]  scan_band;
  logic        scan_track;

  always @(posedge clk250)
    if (dut.scan_busy) begin
      if (!scan_seen) begin
        scan_seen  = 1'b1;
        scan_trims = trim;
        scan_delay = delay;
        scan_band  = band;
        scan_track = dut.cdr_track;
      end
      if (trim != scan_trims || delay != scan_delay || band != scan_band || dut.cdr_track != scan_track)
        scan_codes_moved = 1'b1;
      if (phase_error_ui > scan_phase_max_ui)
        scan_phase_max_ui = phase_error_ui;
      if (-phase_error_ui > scan_phase_max_ui)
        scan_phase_max_ui = -phase_error_ui;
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

  // MARGIN SCAN SETTINGS
  int    scan = 0;
  int    quiet_scan = 0;
  int    scan_words = 256;
  string grid_file;
  int    grid = 0;
  int    grid_trim_step = 4, grid_delay_step = 4;

  initial begin
    void'($value$plusargs("scan=%d", scan));
    if ($value$plusargs("scan_grid=%s", grid_file)) begin
      scan = 1;
      grid = 1;
    end
    void'($value$plusargs("scan_words=%d", scan_words));
    void'($value$plusargs("quiet_scan=%d", quiet_scan));
    void'($value$plusargs("grid_trim_step=%d", grid_trim_step));
    void'($value$plusargs("grid_delay_step=%d", grid_delay_step));
    if (scan_words < 1 || scan_words > 65535)
      $fatal(1, "scan_words must be 1 to 65535");
    if (grid_trim_step < 1 || grid_delay_step < 1)
      $fatal(1, "grid_trim_step and grid_delay_step must be positive");
  end

  task automatic write_register(input logic [5:0] address, input logic [31:0] data);
    @(negedge word_clk);
    bus_addr  = address;
    bus_wdata = data;
    bus_write = 1'b1;
    @(negedge word_clk);
    bus_write = 1'b0;
  endtask

  task automatic read_register(input logic [5:0] address, output logic [31:0] data);
    @(negedge word_clk);
    bus_addr = address;
    @(negedge word_clk);
    data = bus_rdata;
  endtask

  // Starts the scan and polls SCAN_STATUS until it is no longer busy or the time limit passes.
  task automatic run_scan(input logic [31:0] control, input real limit_us, output logic [31:0] status);
    real started_us;
    write_register(6'd21, control);
    started_us = $realtime / 1e6;
    repeat (2) @(negedge word_clk);
    do
      read_register(6'd22, status);
    while (status[0] && $realtime / 1e6 < started_us + limit_us);
  endtask

  // signed edge fields: [9:0] average in half steps, [19:10] and [29:20] the two classes
  function automatic real edge_average(input logic [31:0] field);
    return real'($signed(field[9:0])) / 2.0;
  endfunction

  function automatic int edge_class(input logic [31:0] field, input int previous);
    return previous == 0 ? int'($signed(field[19:10])) : int'($signed(field[29:20]));
  endfunction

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
    $display("trim_m = %0d", $signed(dut.monitor_base));
    $display("monitor_delay = %0d", monitor_delay);
    $display("delay = %0d", delay);
    $display("ctle1 = %0d", ctle1);
    $display("ctle2 = %0d", ctle2);
    $display("clk250_max_mhz = %.3f", clk250_max_hz / 1e6);
    if (scan != 0)
      scan_and_report();
    $finish;
  end

  // QUIET SCAN
  // The slicers' noise goes only once the lane has locked, so that the training, and with it every
  // code the scan starts from, is the one that the noisy run and the transistor lane share.
  task automatic quiet_slicers();
    lane.slicer[0].decide.noise = 0.0;
    lane.slicer[1].decide.noise = 0.0;
    lane.slicer[2].decide.noise = 0.0;
    lane.slicer[3].decide.noise = 0.0;
    lane.slicer[4].decide.noise = 0.0;
    lane.slicer[5].decide.noise = 0.0;
    lane.slicer[6].decide.noise = 0.0;
    lane.slicer[7].decide.noise = 0.0;
    lane.monitor_slicer.noise = 0.0;
  endtask

  // SCAN AND GRID
  // The time limit allows 1024 points of the words asked for, more than the four directions
  // can take.
  task automatic scan_and_report();
    logic [31:0] status, trim_high, trim_low, delay_early, delay_late, words_read, delay_read;
    real         started_us, scan_us, limit_us;
    limit_us = 1024.0 * (scan_words + 96) * 0.016;
    if (quiet_scan != 0)
      quiet_slicers();
    write_register(6'd23, 32'(scan_words));
    started_us = $realtime / 1e6;
    run_scan(32'h1, limit_us, status);
    scan_us = $realtime / 1e6 - started_us;
    read_register(6'd25, trim_high);
    read_register(6'd26, trim_low);
    read_register(6'd27, delay_early);
    read_register(6'd28, delay_late);
    read_register(6'd23, words_read);
    read_register(6'd20, delay_read);
    $display("scan_done = %0d", status[1] && !status[0]);
    $display("scan_error = %0d", status[5:4]);
    $display("scan_words = %0d", words_read[15:0]);
    $display("scan_delay_code = %0d", delay_read[6:0]);
    $display("scan_trim_high = %.1f", edge_average(trim_high));
    $display("scan_trim_low = %.1f", edge_average(trim_low));
    $display("scan_trim_high_prev0 = %0d", edge_class(trim_high, 0));
    $display("scan_trim_high_prev1 = %0d", edge_class(trim_high, 1));
    $display("scan_trim_low_prev0 = %0d", edge_class(trim_low, 0));
    $display("scan_trim_low_prev1 = %0d", edge_class(trim_low, 1));
    $display("scan_delay_early = %.1f", edge_average(delay_early));
    $display("scan_delay_late = %.1f", edge_average(delay_late));
    $display("scan_us = %.3f", scan_us);
    $display("scan_phase_error_max_ui = %.4f", scan_phase_max_ui);
    $display("scan_codes_moved = %0d", scan_codes_moved);
    if (grid != 0)
      sweep_grid(delay_read[6:0], limit_us);
  endtask

  // Point mode over every monitor trim offset and delay code that the codes reach, in steps from
  // the data slicers' point so that it is on the grid.
  task automatic sweep_grid(input logic [6:0] trained_delay, input real limit_us);
    int          file, top, bottom, first_trim, first_delay;
    logic [31:0] status, errors_prev0, errors_prev1;
    top         = 127 - $signed(dut.monitor_base);
    bottom      = -128 - $signed(dut.monitor_base);
    first_trim  = -((-bottom) / grid_trim_step) * grid_trim_step;
    first_delay = int'(trained_delay) % grid_delay_step;
    file = $fopen(grid_file, "w");
    if (file == 0)
      $fatal(1, "cannot write %s", grid_file);
    $fwrite(file, "trim_offset,delay_code,words,errors_prev0,errors_prev1\n");
    for (int offset = first_trim; offset <= top; offset += grid_trim_step)
      for (int code = first_delay; code <= 127; code += grid_delay_step) begin
        write_register(6'd24, {9'd0, 7'(code), 7'd0, 9'(offset)});
        run_scan(32'h3, limit_us, status);
        if (status[0] || !status[1] || status[5:4] != 0)
          $fatal(1, "grid point trim %0d delay %0d: scan status %h", offset, code, status);
        read_register(6'd29, errors_prev0);
        read_register(6'd30, errors_prev1);
        $fwrite(file, "%0d,%0d,%0d,%0d,%0d\n", offset, code, scan_words, errors_prev0, errors_prev1);
      end
    $fclose(file);
  endtask

endmodule
