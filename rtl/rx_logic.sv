// Receive lane logic: reset and clocks, training, CDR, PRBS, monitor slicer and the host registers.
module rx_logic (
  input  logic        clk250,
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic [7:0]  dq,
  input  logic [7:0]  eq,
  input  logic [1:0]  mq,
  input  logic        bus_write,
  input  logic [5:0]  bus_addr,
  input  logic [31:0] bus_wdata,
  output logic [31:0] bus_rdata,
  output logic        word_clk,
  output logic [31:0] word,
  output logic        locked,
  output logic        demux_rst,
  output logic [3:0]  band,
  output logic [7:0]  fine,
  output logic [2:0]  ctle1,
  output logic [2:0]  ctle2,
  output logic        mute,
  output logic [6:0]  delay,
  output logic [63:0] trim,
  output logic [7:0]  monitor_trim,
  output logic [6:0]  monitor_delay
);

  // RESETS
  // demux_rst is released on ref_clk, because clk250 only starts once the demux divider runs.
  // The clk250 and word domains are cleared with it and released on their own clocks.
  logic [1:0] ref_sync;
  logic       ref_rst_n;
  logic [1:0] sync250;
  logic       rst250_n;
  logic [1:0] word_sync;
  logic       word_rst_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)
      ref_sync <= '0;
    else
      ref_sync <= {ref_sync[0], 1'b1};

  assign ref_rst_n = ref_sync[1];
  assign demux_rst = !ref_rst_n;

  always_ff @(posedge clk250 or negedge ref_rst_n)
    if (!ref_rst_n)
      sync250 <= '0;
    else
      sync250 <= {sync250[0], 1'b1};

  assign rst250_n = sync250[1];

  always_ff @(posedge word_clk or negedge rst250_n)
    if (!rst250_n)
      word_sync <= '0;
    else
      word_sync <= {word_sync[0], 1'b1};

  assign word_rst_n = word_sync[1];

  // TICK, 64 ref_clk cycles
  logic [5:0] ref_divider;
  logic       tick_toggle;
  logic [2:0] tick_sync;
  logic       tick;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      ref_divider <= '0;
      tick_toggle <= 1'b0;
    end else begin
      ref_divider <= ref_divider + 6'd1;
      if (ref_divider == '1)
        tick_toggle <= ~tick_toggle;
    end

  always_ff @(posedge word_clk or negedge word_rst_n)
    if (!word_rst_n)
      tick_sync <= '0;
    else
      tick_sync <= {tick_sync[1:0], tick_toggle};

  assign tick = tick_sync[2] != tick_sync[1];

  // DESERIALIZER
  logic [31:0] data_word;
  logic [31:0] edge_word;
  logic [7:0]  monitor_word;

  deserializer demux_words (
    .clk250(clk250), .rst_n(rst250_n), .dq(dq), .eq(eq), .mq(mq),
    .word_clk(word_clk), .data_word(data_word), .edge_word(edge_word), .monitor_word(monitor_word)
  );

  always_ff @(posedge word_clk or negedge word_rst_n)
    if (!word_rst_n)
      word <= '0;
    else
      word <= data_word;

  // REGISTERS
  logic        restart, prbs_test, pattern, loopback, clear_errors, inject;
  logic        band_override, fine_override, mute_override;
  logic [3:0]  band_value;
  logic [7:0]  fine_value;
  logic        mute_value;
  logic [8:0]  trim_override;
  logic [71:0] trim_value;
  logic [6:0]  detect_threshold;
  logic [17:0] status;
  logic [3:0]  state;
  logic [31:0] events;
  logic [3:0]  error_code;
  logic [31:0] error_count;
  logic [15:0] lock_ticks;
  logic [15:0] last_count;
  logic [2:0]  host_ctle1, host_ctle2;
  logic [6:0]  host_delay;
  logic        scan_start, scan_point_mode, scan_busy, scan_done;
  logic [15:0] scan_words;
  logic [8:0]  scan_point_trim;
  logic [6:0]  scan_point_delay;
  logic [1:0]  scan_error_code;
  logic [63:0] scan_edges;
  logic [3:0]  scan_at_end;
  logic [20:0] scan_errors_prev0, scan_errors_prev1;

  registers host (
    .clk(word_clk), .rst_n(word_rst_n),
    .bus_write(bus_write), .bus_addr(bus_addr), .bus_wdata(bus_wdata), .bus_rdata(bus_rdata),
    .restart(restart), .prbs_test(prbs_test), .pattern(pattern), .loopback(loopback),
    .clear_errors(clear_errors), .inject(inject),
    .ctle1(host_ctle1), .ctle2(host_ctle2), .delay(host_delay),
    .band_override(band_override), .band_value(band_value),
    .fine_override(fine_override), .fine_value(fine_value),
    .mute_override(mute_override), .mute_value(mute_value),
    .trim_override(trim_override), .trim_value(trim_value), .detect_threshold(detect_threshold),
    .scan_start(scan_start), .scan_point_mode(scan_point_mode), .scan_words(scan_words),
    .scan_point_trim(scan_point_trim), .scan_point_delay(scan_point_delay),
    .scan_busy(scan_busy), .scan_done(scan_done), .scan_error_code(scan_error_code),
    .scan_edges(scan_edges), .scan_at_end(scan_at_end),
    .scan_errors_prev0(scan_errors_prev0), .scan_errors_prev1(scan_errors_prev1),
    .status(status), .state(state), .events(events), .error_code(error_code), .error_count(error_count),
    .lock_ticks(lock_ticks), .last_count(last_count),
    .band(band), .fine(fine), .mute(mute), .trim({monitor_trim, trim})
  );

  // FREQUENCY ACQUISITION
  localparam logic [3:0] START_BAND = 4'd4;  // below the target at every corner

  logic       freq_start, freq_check, band_found, freq_finished, freq_rail, freq_fold, check_done;
  logic [3:0] search_band;
  logic [7:0] search_fine;

  freq_acq #(.START_BAND(START_BAND)) frequency (
    .clk(word_clk), .rst_n(word_rst_n), .ref_clk(ref_clk), .ref_rst_n(ref_rst_n),
    .clk250(clk250), .rst250_n(rst250_n), .start(freq_start | restart), .check(freq_check),
    .band(search_band), .fine(search_fine), .band_found(band_found), .finished(freq_finished),
    .at_rail(freq_rail), .fold_error(freq_fold), .check_done(check_done), .last_count(last_count)
  );

  // OFFSET CALIBRATION
  logic        cal_start, cal_mute, cal_finished, cal_rail;
  logic [71:0] cal_trim;

  offset_cal offsets (
    .clk(word_clk), .rst_n(word_rst_n), .arm(restart), .start(cal_start), .data_word(data_word), .edge_word(edge_word),
    .monitor_word(monitor_word), .mute(cal_mute), .trim(cal_trim), .finished(cal_finished), .at_rail(cal_rail)
  );

  // CDR
  logic              cdr_load, cdr_run, cdr_track;
  logic [7:0]        cdr_fine, cdr_level;
  logic              balanced, balance_ready, lock_ok, lock_ready, misaligned;

  cdr loop (
    .clk(word_clk), .rst_n(word_rst_n), .data_word(data_word), .edge_word(edge_word),
    .load(cdr_load), .initial_fine(search_fine), .run(cdr_run), .track(cdr_track),
    .fine(cdr_fine), .level(cdr_level), .balanced(balanced), .balance_ready(balance_ready),
    .lock_ok(lock_ok), .lock_ready(lock_ready), .misaligned(misaligned)
  );

  // PRBS
  logic        synced, trained;
  logic [6:0]  clean_words;

  prbs pattern_check (
    .clk(word_clk), .rst_n(word_rst_n), .pattern(pattern && (trained || prbs_test)), .loopback(loopback),
    .inject(inject), .clear(clear_errors), .data_word(data_word),
    .synced(synced), .error_count(error_count), .clean_words(clean_words)
  );

  // SEQUENCER
  logic       in_locked_state, in_loop, rail_retrained;
  logic [7:0] relocks, losses, rail_retrains, signal_losses, retries;
  logic       waiting, detect_ready, detect_present, detect_valid;

  sequencer control (
    .clk(word_clk), .rst_n(word_rst_n), .tick(tick), .restart(restart), .prbs_test(prbs_test),
    .freq_start(freq_start), .band_found(band_found), .freq_finished(freq_finished), .freq_fold(freq_fold),
    .freq_check(freq_check), .check_done(check_done), .freq_count(last_count),
    .cal_start(cal_start), .cal_finished(cal_finished), .cal_rail(cal_rail),
    .cdr_load(cdr_load), .cdr_run(cdr_run), .cdr_track(cdr_track), .cdr_level(cdr_level),
    .balance_ready(balance_ready), .balanced(balanced), .lock_ready(lock_ready), .lock_ok(lock_ok),
    .misaligned(misaligned), .prbs_synced(synced), .clean_words(clean_words),
    .detect_ready(detect_ready), .detect_present(detect_present), .detect_valid(detect_valid),
    .state(state), .in_locked_state(in_locked_state), .in_loop(in_loop),
    .error_code(error_code), .locked(locked), .trained(trained),
    .rail_retrained(rail_retrained), .relocks(relocks), .losses(losses), .rail_retrains(rail_retrains),
    .signal_losses(signal_losses), .retries(retries), .waiting(waiting), .lock_ticks(lock_ticks)
  );

  assign status = {waiting, detect_valid && detect_present, relocks, rail_retrained, freq_rail, misaligned, lock_ok,
                   synced, cdr_track, trained, locked};
  assign events = {retries, signal_losses, rail_retrains, losses};

  // MONITOR SLICER
  // The monitor belongs to the calibration while the front end is muted for it, to the scan while
  // it is busy between its signal-detect points, and to the detect otherwise. The data slicers and
  // the CDR never see it.
  logic [7:0]        monitor_base;
  logic signed [8:0] scan_trim_offset;
  logic [6:0]        scan_delay;
  logic              scan_at_point, scan_checking, detect_run, detect_low;

  assign monitor_base = trim_override[8] ? trim_value[71:64] : cal_trim[71:64];
  assign detect_run   = !cal_mute && (!scan_busy || scan_checking);

  signal_detect detect (
    .clk(word_clk), .rst_n(word_rst_n), .run(detect_run), .data_word(data_word), .monitor_word(monitor_word),
    .low_side(detect_low), .ready(detect_ready), .present(detect_present), .valid(detect_valid)
  );

  margin_scan scan (
    .clk(word_clk), .rst_n(word_rst_n), .start(scan_start), .point_mode(scan_point_mode),
    .words(scan_words), .point_trim(scan_point_trim), .point_delay(scan_point_delay),
    .lane_locked(in_locked_state), .data_word(data_word), .monitor_word(monitor_word),
    .base_trim(monitor_base), .data_delay(host_delay),
    .detect_ready(detect_ready), .detect_present(detect_present),
    .busy(scan_busy), .done(scan_done), .error_code(scan_error_code),
    .at_point(scan_at_point), .checking(scan_checking),
    .trim_offset(scan_trim_offset), .delay(scan_delay),
    .edges(scan_edges), .at_end(scan_at_end),
    .errors_prev0(scan_errors_prev0), .errors_prev1(scan_errors_prev1)
  );

  // the detect's threshold saturates at the trim's ends
  logic signed [9:0] detect_trim;

  always_comb begin
    detect_trim = {{2{monitor_base[7]}}, monitor_base};
    detect_trim = detect_low ? detect_trim - 10'(detect_threshold) : detect_trim + 10'(detect_threshold);
    if (detect_trim > 10'sd127)
      detect_trim = 10'sd127;
    if (detect_trim < -10'sd128)
      detect_trim = -10'sd128;
  end

  // CODES TO THE LANE
  // Every code leaves through a register of its own, so that a DAC never sees the muxes or the
  // monitor's trim adder settle. The registers are cleared by rst_n itself, which holds them while
  // clk250 and the word clock are stopped, and they keep their reset values until the word domain
  // runs.
  logic [3:0]  band_next;
  logic [7:0]  fine_next;
  logic        mute_next;
  logic [63:0] trim_next;
  logic [7:0]  monitor_trim_next;
  logic [6:0]  monitor_delay_next;

  // The CDR loads the fine set's code, and the fine set starts again at 128, a word after the state
  // that hands them the fine code, so the fine code holds for that word instead of showing the code
  // that its new owner has not yet replaced.
  always_comb begin
    band_next = band_override ? band_value : search_band;
    fine_next = fine_override ? fine_value : cdr_load || freq_start ? fine : in_loop ? cdr_fine : search_fine;
    mute_next = mute_override ? mute_value : cal_mute;
    for (int i = 0; i < 8; i++)
      trim_next[8*i +: 8] = trim_override[i] ? trim_value[8*i +: 8] : cal_trim[8*i +: 8];
    // the scan keeps the monitor's trim within its range, so the sum never wraps
    monitor_trim_next  = scan_at_point ? monitor_base + scan_trim_offset[7:0]
                         : detect_run ? detect_trim[7:0] : monitor_base;
    monitor_delay_next = scan_at_point ? scan_delay : host_delay;
  end

  always_ff @(posedge word_clk or negedge rst_n)
    if (!rst_n) begin
      band          <= START_BAND;
      fine          <= 8'd128;
      mute          <= 1'b1;
      ctle1         <= 3'd0;
      ctle2         <= 3'd0;
      delay         <= 7'd64;
      trim          <= '0;
      monitor_trim  <= '0;
      monitor_delay <= 7'd64;
    end else if (!word_rst_n) begin
      band          <= START_BAND;
      fine          <= 8'd128;
      mute          <= 1'b1;
      ctle1         <= 3'd0;
      ctle2         <= 3'd0;
      delay         <= 7'd64;
      trim          <= '0;
      monitor_trim  <= '0;
      monitor_delay <= 7'd64;
    end else begin
      band          <= band_next;
      fine          <= fine_next;
      mute          <= mute_next;
      ctle1         <= host_ctle1;
      ctle2         <= host_ctle2;
      delay         <= host_delay;
      trim          <= trim_next;
      monitor_trim  <= monitor_trim_next;
      monitor_delay <= monitor_delay_next;
    end

endmodule
