`timescale 1ps/1fs
// Self-checking bench of the logic around the lane model, one case a run.
module logic_tb;

  // DUT AND MODEL
  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        bus_write = 1'b0;
  logic [5:0]  bus_addr = '0;
  logic [31:0] bus_wdata = '0;
  logic [31:0] bus_rdata;
  logic        word_clk, locked, demux_rst, mute, clk250;
  logic [31:0] word;
  logic [3:0]  band, lane_band;
  logic [7:0]  fine, lane_fine, dq, eq, logic_dq, logic_eq;
  logic [2:0]  ctle1, ctle2;
  logic [6:0]  delay;
  logic [63:0] trim;
  logic [7:0]  monitor_trim;
  logic [6:0]  monitor_delay;
  logic [1:0]  mq, logic_mq;
  real         phase_error_ui;

  rx_logic dut (
    .clk250(clk250), .ref_clk(ref_clk), .rst_n(rst_n), .dq(logic_dq), .eq(logic_eq), .mq(logic_mq),
    .bus_write(bus_write), .bus_addr(bus_addr), .bus_wdata(bus_wdata), .bus_rdata(bus_rdata),
    .word_clk(word_clk), .word(word), .locked(locked), .demux_rst(demux_rst),
    .band(band), .fine(fine), .ctle1(ctle1), .ctle2(ctle2), .mute(mute), .delay(delay), .trim(trim),
    .monitor_trim(monitor_trim), .monitor_delay(monitor_delay)
  );

  // The model holds the pulse responses of one CTLE code pair, so it gets those codes and the
  // logic's CTLE ports are checked on their own.
  logic [2:0] lane_ctle1, lane_ctle2;

  lane_model lane (
    .band(lane_band), .fine(lane_fine), .ctle1(lane_ctle1), .ctle2(lane_ctle2), .mute(mute), .delay(delay),
    .trim(trim), .monitor_delay(monitor_delay), .monitor_trim(monitor_trim), .demux_rst(demux_rst),
    .clk250(clk250), .dq(dq), .eq(eq), .mq(mq), .phase_error_ui(phase_error_ui)
  );

  // CASE AND FAULTS
  string case_name = "";
  real   ref_ppm = 0.0;
  real   tx_ppm = 0.0;
  real   ref_phase_ps = 0.0;
  real   event_us = 70.0;           // phase step or data stop
  real   ref_stop_us = -1.0;        // reference stops
  real   silent_at_us = -1.0;       // the model's transmitter is off from then
  real   silent_us = 0.0;
  real   drift_ppm_per_us = 0.0;    // ring drift after lock
  real   ring_step_ppm = 0.0;       // ring step, in a silence or while locked
  int    ctle1_code = 0;
  int    ctle2_code = 0;
  logic  band_stuck, fine_folded, edge_late;

  initial begin
    if (!$value$plusargs("case=%s", case_name))
      $fatal(1, "no +case");
    void'($value$plusargs("ref_ppm=%f", ref_ppm));
    void'($value$plusargs("tx_ppm=%f", tx_ppm));
    void'($value$plusargs("ref_phase_ps=%f", ref_phase_ps));
    void'($value$plusargs("event_us=%f", event_us));
    void'($value$plusargs("ref_stop_us=%f", ref_stop_us));
    void'($value$plusargs("silent_at_us=%f", silent_at_us));
    void'($value$plusargs("silent_us=%f", silent_us));
    void'($value$plusargs("drift_ppm_per_us=%f", drift_ppm_per_us));
    void'($value$plusargs("ring_step_ppm=%f", ring_step_ppm));
    void'($value$plusargs("ctle1=%d", ctle1_code));
    void'($value$plusargs("ctle2=%d", ctle2_code));
  end

  assign lane_ctle1 = 3'(ctle1_code);
  assign lane_ctle2 = 3'(ctle2_code);

  assign band_stuck  = case_name == "cannot_reach";
  assign fine_folded = case_name == "fine_fold";
  assign edge_late   = case_name == "edge_late";

  // Ring that cannot reach: band bits 3 and 2 stuck at zero.
  // Folded fine table: the fine MSB carries half its weight, so code 128 runs like code 64.
  assign lane_band = band_stuck ? {2'b00, band[1:0]} : band;
  assign lane_fine = fine_folded && fine[7] ? {1'b0, fine[6:0]} + 8'd64 : fine;

  logic [7:0] last_eq = '0;
  logic [7:0] flip = '0;
  logic       gap = 1'b0;             // demux outputs held low

  always_ff @(posedge clk250)
    last_eq <= eq;

  assign logic_eq = gap ? 8'd0 : edge_late ? {eq[3:0], last_eq[7:4]} : eq;
  assign logic_dq = gap ? 8'd0 : dq ^ flip;
  assign logic_mq = gap ? 2'd0 : mq;

  // REFERENCE
  initial begin
    #(ref_phase_ps);
    forever begin
      #(8000.0 / (1.0 + ref_ppm * 1e-6));
      if (ref_stop_us < 0.0 || $realtime < ref_stop_us * 1e6)
        ref_clk = ~ref_clk;
    end
  end

  // BUS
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

  // STATES
  localparam logic [3:0] RESET_STATE = 4'd0, BAND_STATE = 4'd1, FINE_STATE = 4'd2, ACQUIRE_STATE = 4'd3,
                         TRACK_STATE = 4'd4, PRBS_SYNC_STATE = 4'd5, LOCKED_STATE = 4'd6, FAILED_STATE = 4'd7,
                         LOS_STATE = 4'd8, FREQ_CHECK_STATE = 4'd9;
  localparam logic [3:0] SEARCH_BAND_COUNT = 4'd1, SEARCH_FINE_COUNT = 4'd6, SEARCH_CHECK = 4'd10;  // freq_acq

  // The cases wait on these numbers, so a renumbered state in the RTL stops the bench at once.
  // The enum items of freq_acq can't be read through the hierarchy here, so its three are checked by name
  // whenever the count monitor below sees them.
  initial begin
    if (RESET_STATE != dut.control.RESET || BAND_STATE != dut.control.BAND || FINE_STATE != dut.control.FINE
        || ACQUIRE_STATE != dut.control.ACQUIRE || TRACK_STATE != dut.control.TRACK
        || PRBS_SYNC_STATE != dut.control.PRBS_SYNC || LOCKED_STATE != dut.control.LOCKED
        || FAILED_STATE != dut.control.FAILED || LOS_STATE != dut.control.LOS
        || FREQ_CHECK_STATE != dut.control.FREQ_CHECK)
      $fatal(1, "sequencer state numbers differ from the bench's");
  end

  // MONITORS
  // A cycle slip shows as a jump of the wrapped phase error by more than half a UI.
  real    last_phase = 0.0;
  int     slips_after_gear = 0;
  logic   geared = 1'b0;
  real    gear_us = -1.0;
  real    lock_us = -1.0;
  int     lock_drops = 0;
  logic   was_locked = 1'b0;
  real    last_edge_ps = 0.0;
  real    period_sum_ps = 0.0;
  int     period_count = 0;

  always @(posedge clk250) begin
    if (geared && (phase_error_ui - last_phase > 0.5 || last_phase - phase_error_ui > 0.5))
      slips_after_gear++;
    last_phase = phase_error_ui;
    if (dut.cdr_track && !geared) begin
      geared  = 1'b1;
      gear_us = $realtime / 1e6;
    end
    if (last_edge_ps > 0.0) begin
      period_sum_ps += $realtime - last_edge_ps;
      period_count++;
    end
    last_edge_ps = $realtime;
  end

  always @(posedge locked)
    if (lock_us < 0.0)
      lock_us = $realtime / 1e6;

  // Highest ring frequency before the first lock, and band changes while locked that no
  // override asked for.
  real highest_ring_hz = 0.0;
  int  band_moves_locked = 0;

  always @(posedge clk250)
    if (lock_us < 0.0 && lane.ring.frequency_hz > highest_ring_hz)
      highest_ring_hz = lane.ring.frequency_hz;

  always @(band)
    if (locked && !dut.band_override)
      band_moves_locked++;

  // fine code that the latest fine set handed to the CDR
  logic [7:0] fine_set = '0;
  int         fine_sets = 0;

  always @(posedge word_clk)
    if (dut.cdr_load) begin
      fine_set = dut.search_fine;
      fine_sets++;
    end

  always @(negedge locked)
    if (rst_n)
      lock_drops++;

  // Every count that the search takes must come from a window at the codes of its own request.
  // An answer whose tag is not that of the latest request is stale. A frequency check counts
  // while the CDR moves the fine code, so only its band and window length are compared.
  logic [3:0] window_band, answer_band;
  logic [7:0] window_fine, answer_fine;
  int         stale_answers = 0;
  int         foreign_counts = 0;
  int         check_values [$];       // counts of the frequency checks, in turn

  always @(posedge dut.frequency.gate) begin
    window_band = band;
    window_fine = fine;
  end

  always @(dut.frequency.count_answer) begin
    answer_band = window_band;
    answer_fine = window_fine;
  end

  always @(posedge word_clk)
    if ((dut.frequency.state == SEARCH_BAND_COUNT) != (dut.frequency.state.name() == "BAND_COUNT")
        || (dut.frequency.state == SEARCH_FINE_COUNT) != (dut.frequency.state.name() == "FINE_COUNT")
        || (dut.frequency.state == SEARCH_CHECK) != (dut.frequency.state.name() == "CHECK"))
      $fatal(1, "freq_acq state numbers differ from the bench's");

  always @(posedge word_clk)
    if (dut.frequency.answer_sync[2] != dut.frequency.answer_sync[1]) begin
      if (dut.frequency.answer_tag != dut.frequency.request_tag)
        stale_answers++;
      if (dut.frequency.count_ready && (dut.frequency.state == SEARCH_BAND_COUNT || dut.frequency.state == SEARCH_FINE_COUNT)
          && (answer_band != dut.frequency.band || answer_fine != dut.frequency.fine))
        foreign_counts++;
      if (dut.frequency.count_ready && dut.frequency.state == SEARCH_CHECK) begin
        check_values.push_back(int'(dut.frequency.scaled_count));
        if (answer_band != dut.frequency.band || dut.frequency.window_code != 2'd3)
          foreign_counts++;
      end
    end

  // OWNERSHIP
  // Every code to the lane has one owner at a time, set by the sequencer's state, unless the host
  // overrides it. The monitor's codes belong to the margin scan while it is busy between its
  // signal-detect points, to the calibration while it mutes the front end, and to the detect
  // otherwise. At every falling word clock each code is compared
  // with the word before. A change must carry the code of the owner that the table gives for the
  // state of the word that loaded it, and that owner must have been free to move the code in the
  // state of the word before, in which its own output moved. When the owner changes with the state,
  // the code may change only to one that its new owner keeps on the next word, so changes are
  // judged a word late.
  typedef enum logic [2:0] {NOBODY, HOST, SCAN, SEARCH, FINE_SET, CDR, CALIBRATION, DETECT} owner_t;

  typedef struct packed {
    owner_t band;
    owner_t fine;
    owner_t trims;              // and mute
    logic   band_moves;
    logic   fine_moves;
    logic   trims_moves;
    logic   scan_moves;         // the monitor's codes
  } row_t;

  // OWNER BY STATE
  // The host owns the delay and CTLE codes in every state, and may override any other code.
  function automatic row_t owner_row(input logic [3:0] state);
    case (state)
      //                              band    fine      trims        band  fine  trims scan
      RESET_STATE:      owner_row = '{SEARCH, FINE_SET, CALIBRATION, 1'b0, 1'b0, 1'b0, 1'b0};
      BAND_STATE:       owner_row = '{SEARCH, FINE_SET, CALIBRATION, 1'b1, 1'b1, 1'b0, 1'b0};
      FINE_STATE:       owner_row = '{SEARCH, FINE_SET, CALIBRATION, 1'b0, 1'b1, 1'b1, 1'b0};
      ACQUIRE_STATE:    owner_row = '{SEARCH, CDR,      CALIBRATION, 1'b0, 1'b1, 1'b0, 1'b0};
      TRACK_STATE:      owner_row = '{SEARCH, CDR,      CALIBRATION, 1'b0, 1'b1, 1'b0, 1'b0};
      PRBS_SYNC_STATE:  owner_row = '{SEARCH, CDR,      CALIBRATION, 1'b0, 1'b1, 1'b0, 1'b0};
      LOCKED_STATE:     owner_row = '{SEARCH, CDR,      CALIBRATION, 1'b0, 1'b1, 1'b0, 1'b1};
      FAILED_STATE:     owner_row = '{SEARCH, FINE_SET, CALIBRATION, 1'b0, 1'b0, 1'b0, 1'b0};
      LOS_STATE:        owner_row = '{SEARCH, CDR,      CALIBRATION, 1'b0, 1'b0, 1'b0, 1'b0};
      FREQ_CHECK_STATE: owner_row = '{SEARCH, CDR,      CALIBRATION, 1'b0, 1'b1, 1'b0, 1'b0};
      default:          owner_row = '{NOBODY, NOBODY,   NOBODY,      1'b0, 1'b0, 1'b0, 1'b0};
    endcase
  endfunction

  localparam int CODES = 16;
  localparam int BAND_CODE = 0, FINE_CODE = 1, DATA_TRIM = 2, EDGE_TRIM = 6, MUTE_CODE = 10, DELAY_CODE = 11,
                 CTLE1_CODE = 12, CTLE2_CODE = 13, MONITOR_TRIM_CODE = 14, MONITOR_DELAY_CODE = 15;
  localparam int OWNERS = 8;

  function automatic string code_name(input int code);
    if (code >= DATA_TRIM && code < EDGE_TRIM)
      return $sformatf("trim_d%0d", code - DATA_TRIM);
    if (code >= EDGE_TRIM && code < MUTE_CODE)
      return $sformatf("trim_e%0d", code - EDGE_TRIM);
    case (code)
      BAND_CODE:  return "band";
      FINE_CODE:  return "fine";
      MUTE_CODE:  return "mute";
      DELAY_CODE: return "delay";
      CTLE1_CODE: return "ctle1";
      CTLE2_CODE: return "ctle2";
      MONITOR_TRIM_CODE: return "trim_m";
      default:    return "monitor_delay";
    endcase
  endfunction

  // trims signed
  function automatic string code_text(input int code, input int value);
    if ((code >= DATA_TRIM && code < MUTE_CODE) || code == MONITOR_TRIM_CODE)
      return $sformatf("%0d", $signed(8'(value)));
    return $sformatf("%0d", value);
  endfunction

  function automatic string owner_name(input owner_t owner);
    case (owner)
      HOST:        return "host";
      SCAN:        return "scan";
      SEARCH:      return "search";
      FINE_SET:    return "fine set";
      CDR:         return "CDR";
      CALIBRATION: return "calibration";
      DETECT:      return "signal detect";
      default:     return "nobody";
    endcase
  endfunction

  function automatic string state_name(input logic [3:0] state);
    case (state)
      RESET_STATE:      return "RESET";
      BAND_STATE:       return "BAND";
      FINE_STATE:       return "FINE";
      ACQUIRE_STATE:    return "ACQUIRE";
      TRACK_STATE:      return "TRACK";
      PRBS_SYNC_STATE:  return "PRBS_SYNC";
      LOCKED_STATE:     return "LOCKED";
      FAILED_STATE:     return "FAILED";
      LOS_STATE:        return "LOS";
      FREQ_CHECK_STATE: return "FREQ_CHECK";
      default:          return $sformatf("state %0d", state);
    endcase
  endfunction

  // reset values, which a restart also gives the band, the fine code and mute
  function automatic int reset_code(input int code);
    case (code)
      BAND_CODE:  return 4;
      FINE_CODE:  return 128;
      MUTE_CODE:  return 1;
      DELAY_CODE: return 64;
      MONITOR_DELAY_CODE: return 64;
      default:    return 0;
    endcase
  endfunction

  function automatic logic may_move(input owner_t owner, input row_t row);
    case (owner)
      HOST:        return 1'b1;
      SCAN:        return row.scan_moves;
      SEARCH:      return row.band_moves;
      FINE_SET:    return row.fine_moves && row.fine == FINE_SET;
      CDR:         return row.fine_moves && row.fine == CDR;
      CALIBRATION: return row.trims_moves;
      DETECT:      return 1'b1;
      default:     return 1'b0;
    endcase
  endfunction

  // the last four words, in turn
  logic [3:0] seen_state [4];
  logic       seen_reset [4];
  logic       seen_restart [4];
  real        seen_us [4];
  int         seen_code [4][CODES];
  owner_t     seen_owner [4][CODES];
  int         seen_value [4][CODES][OWNERS];    // each owner's code
  int         words_seen = 0;
  logic       reset_since = 1'b0;
  int         ownership_checks = 0;
  int         ownership_failures = 0;
  string      first_ownership_failure = "";

  always @(negedge rst_n)
    reset_since = 1'b1;

  task automatic see_word(input int slot);
    row_t       row;
    logic [7:0] base;
    int         code, threshold;
    logic       scan_holds;
    row = owner_row(dut.state);
    seen_state[slot]   = dut.state;
    seen_reset[slot]   = reset_since || !rst_n || !dut.word_rst_n;
    seen_restart[slot] = dut.restart;
    seen_us[slot]      = $realtime / 1e6;
    reset_since = 1'b0;
    for (code = 0; code < CODES; code++)
      for (int owner = 0; owner < OWNERS; owner++)
        seen_value[slot][code][owner] = -1;

    seen_code[slot][BAND_CODE] = band;
    seen_value[slot][BAND_CODE][HOST]   = dut.band_value;
    seen_value[slot][BAND_CODE][SEARCH] = dut.search_band;
    seen_owner[slot][BAND_CODE] = dut.band_override ? HOST : row.band;

    seen_code[slot][FINE_CODE] = fine;
    seen_value[slot][FINE_CODE][HOST]     = dut.fine_value;
    seen_value[slot][FINE_CODE][FINE_SET] = dut.search_fine;
    seen_value[slot][FINE_CODE][CDR]      = dut.cdr_fine;
    seen_owner[slot][FINE_CODE] = dut.fine_override ? HOST : row.fine;

    for (int k = 0; k < 8; k++) begin
      code = DATA_TRIM + k;
      seen_code[slot][code] = trim[8*k +: 8];
      seen_value[slot][code][HOST]        = dut.trim_value[8*k +: 8];
      seen_value[slot][code][CALIBRATION] = dut.cal_trim[8*k +: 8];
      seen_owner[slot][code] = dut.trim_override[k] ? HOST : row.trims;
    end

    // The scan and the detect step from the monitor's trim in use, overridden or not, and the
    // detect's threshold stops at the ends of the trim.
    scan_holds = dut.scan.busy && !dut.scan.checking;
    base = dut.trim_override[8] ? dut.trim_value[71:64] : dut.cal_trim[71:64];
    threshold = $signed(base) + (dut.detect.low_side ? -int'(dut.detect_threshold) : int'(dut.detect_threshold));
    threshold = threshold > 127 ? 127 : threshold < -128 ? -128 : threshold;
    seen_code[slot][MONITOR_TRIM_CODE] = monitor_trim;
    seen_value[slot][MONITOR_TRIM_CODE][HOST]        = dut.trim_value[71:64];
    seen_value[slot][MONITOR_TRIM_CODE][CALIBRATION] = dut.cal_trim[71:64];
    seen_value[slot][MONITOR_TRIM_CODE][SCAN]        = dut.scan.at_point ? 8'(base + dut.scan_trim_offset[7:0]) : base;
    seen_value[slot][MONITOR_TRIM_CODE][DETECT]      = threshold & 255;
    seen_owner[slot][MONITOR_TRIM_CODE] = scan_holds ? SCAN : dut.cal_mute ? (dut.trim_override[8] ? HOST : CALIBRATION)
                                          : DETECT;

    seen_code[slot][MONITOR_DELAY_CODE] = monitor_delay;
    seen_value[slot][MONITOR_DELAY_CODE][SCAN] = dut.scan.at_point ? dut.scan_delay : dut.host_delay;
    seen_value[slot][MONITOR_DELAY_CODE][HOST] = dut.host_delay;
    seen_owner[slot][MONITOR_DELAY_CODE] = scan_holds ? SCAN : HOST;

    seen_code[slot][MUTE_CODE] = mute;
    seen_value[slot][MUTE_CODE][HOST]        = dut.mute_value;
    seen_value[slot][MUTE_CODE][CALIBRATION] = dut.cal_mute;
    seen_owner[slot][MUTE_CODE] = dut.mute_override ? HOST : row.trims;

    seen_code[slot][DELAY_CODE] = delay;
    seen_value[slot][DELAY_CODE][HOST] = dut.host_delay;
    seen_owner[slot][DELAY_CODE] = HOST;

    seen_code[slot][CTLE1_CODE] = ctle1;
    seen_value[slot][CTLE1_CODE][HOST] = dut.host_ctle1;
    seen_owner[slot][CTLE1_CODE] = HOST;
    seen_code[slot][CTLE2_CODE] = ctle2;
    seen_value[slot][CTLE2_CODE][HOST] = dut.host_ctle2;
    seen_owner[slot][CTLE2_CODE] = HOST;
  endtask

  // The change of a code from word prior to word last, or why it left its owner. The owner's code
  // moved between words oldest and prior, and word now shows whether a new owner kept it.
  function automatic string judge(input int code, input int now, input int last, input int prior, input int oldest);
    int     value;
    owner_t owner, earlier;
    row_t   moving;
    value   = seen_code[last][code];
    owner   = seen_owner[prior][code];
    earlier = seen_owner[oldest][code];
    moving  = owner_row(seen_state[oldest]);
    if (value == seen_code[prior][code])
      return "";
    if (seen_reset[last] || seen_reset[prior])
      return value == reset_code(code) ? "" : "not its reset value";
    if (owner == NOBODY)
      return "no owner in this state";
    if (value != seen_value[prior][code][owner])
      return $sformatf("not the code of its owner, the %s", owner_name(owner));
    if (owner == earlier) begin
      if (may_move(owner, moving) || (seen_restart[oldest] && code inside {BAND_CODE, FINE_CODE, MUTE_CODE}
                                      && value == reset_code(code)))
        return "";
      return $sformatf("moved by the %s in %s", owner_name(owner), state_name(seen_state[oldest]));
    end
    // the host takes and returns codes in any state, and the scan returns them in any state
    if (owner == HOST || earlier == HOST || earlier == SCAN)
      return "";
    if (owner == SCAN)
      return moving.scan_moves ? "" : $sformatf("taken by the scan in %s", state_name(seen_state[oldest]));
    if (seen_value[now][code][owner] != value)
      return $sformatf("handed to the %s a word before it set its code", owner_name(owner));
    return "";
  endfunction

  always @(negedge word_clk) begin
    int    now, last, prior, oldest;
    string why;
    now      = words_seen % 4;
    last     = (words_seen + 3) % 4;
    prior    = (words_seen + 2) % 4;
    oldest   = (words_seen + 1) % 4;
    see_word(now);
    words_seen++;
    if (words_seen >= 4)
      for (int code = 0; code < CODES; code++) begin
        why = judge(code, now, last, prior, oldest);
        ownership_checks++;
        if (why != "") begin
          ownership_failures++;
          if (first_ownership_failure == "")
            first_ownership_failure = $sformatf("%s %s to %s at %.3f us in %s, %s", code_name(code),
                                                code_text(code, seen_code[prior][code]),
                                                code_text(code, seen_code[last][code]), seen_us[last],
                                                state_name(seen_state[prior]), why);
        end
      end
  end

  function automatic real now_us();
    return $realtime / 1e6;
  endfunction

  // ring error against the transmitter over the periods since the last clear, ppm
  function automatic real ring_ppm();
    real tx_period;
    tx_period = 8.0 * 500.0 / (1.0 + tx_ppm * 1e-6);
    return period_count == 0 ? 1e6 : (tx_period / (period_sum_ps / period_count) - 1.0) * 1e6;
  endfunction

  task automatic clear_period();
    period_sum_ps = 0.0;
    period_count  = 0;
  endtask

  task automatic wait_us(input real us);
    #(us * 1e6);
  endtask

  task automatic wait_lock(input real limit_us);
    while (!locked && now_us() < limit_us)
      wait_us(0.1);
  endtask

  task automatic wait_failed(input real limit_us);
    while (dut.state != FAILED_STATE && now_us() < limit_us)
      wait_us(0.1);
  endtask

  // Every case fails on a code that left its owner.
  task automatic report(input logic pass, input string details);
    string ownership;
    ownership = $sformatf("ownership_checks=%0d ownership_failures=%0d", ownership_checks, ownership_failures);
    if (ownership_failures != 0)
      ownership = $sformatf("%s (first: %s)", ownership, first_ownership_failure);
    $display("case %s: %s %s %s", case_name, pass && ownership_failures == 0 ? "pass" : "fail", details, ownership);
  endtask

  // LIMITS
  // Lock within 60 us of reset. During training the ring may run one band step above the
  // target, 8 % at most, so clk250 must stay at or below 270 MHz against the nominal reference.
  localparam real LOCK_LIMIT_US = 60.0;
  localparam real LOSS_LOCK_LIMIT_US = 100.0;   // from the data's return, a failed relock and a training
  localparam real SEARCH_LIMIT_MHZ = 270.0;

  function automatic real highest_clk250_mhz();
    return highest_ring_hz / 2e6 / (1.0 + ref_ppm * 1e-6);
  endfunction

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic logic locked_in_time();
    return lock_us > 0.0 && lock_us <= LOCK_LIMIT_US;
  endfunction

  // The codes of a lock, which a restart must train back to, within two codes of the fine set and
  // of the CDR's fine code.
  typedef struct packed {
    logic [3:0] band;
    logic [7:0] fine_set;
    logic [7:0] fine;
  } codes_t;

  function automatic codes_t lock_codes();
    return '{band: band, fine_set: fine_set, fine: dut.cdr_level};
  endfunction

  function automatic logic same_codes(input codes_t clean);
    int set_difference  = int'(fine_set) - int'(clean.fine_set);
    int fine_difference = int'(dut.cdr_level) - int'(clean.fine);
    return band == clean.band && set_difference <= 2 && set_difference >= -2
           && fine_difference <= 2 && fine_difference >= -2;
  endfunction

  // After a loss: waits from from_us up to LOSS_LOCK_LIMIT_US for a lock, then 5 us more. The lane
  // must then be locked with the checker clean and no error since the lock, after two fine sets, one
  // loss and no rail retrain, with every count of the search taken at its own codes.
  task automatic settle_after_loss(input real from_us, output logic ok, output int sets_at_lock,
                                   output logic [31:0] events, output int new_errors);
    logic [31:0] status, errors_at_lock, errors_now;
    logic        relocked;
    while (!locked && now_us() < from_us + LOSS_LOCK_LIMIT_US)
      wait_us(0.1);
    relocked = locked;
    sets_at_lock = fine_sets;
    read_register(6'd4, errors_at_lock);
    wait_us(5.0);
    read_register(6'd4, errors_now);
    read_register(EVENTS, events);
    read_register(STATUS, status);
    new_errors = int'(errors_now - errors_at_lock);
    ok = relocked && locked && dut.state == LOCKED_STATE && !status[5] && dut.synced && dut.clean_words >= 64
         && errors_now == errors_at_lock && sets_at_lock == 2 && events[7:0] == 1 && events[15:8] == 0
         && foreign_counts == 0;
  endtask

  // The frequency checks' counts from the first'th on, with commas between them.
  function automatic string check_counts(input int first);
    string counts = "";
    for (int i = first; i < check_values.size(); i++)
      counts = counts == "" ? $sformatf("%0d", check_values[i]) : $sformatf("%s,%0d", counts, check_values[i]);
    return counts == "" ? "none" : counts;
  endfunction

  localparam logic [5:0] CONTROL = 6'd0, STATUS = 6'd1, EVENTS = 6'd31;
  localparam int MEASURED_CODES [3] = '{64, 127, 128};
  localparam real CARRY_WATCH_US = 20.0;   // clean traffic asked for after a lock on the MSB carry

  // restart_window_end starts each restart's bus write 0 to 16 reference cycles after its count
  // has 8 cycles left
  localparam int RACE_LEFT = 8;
  localparam int RACE_OFFSETS = 17;

  // MARGIN SCAN
  localparam logic [5:0] SCAN_CONTROL = 6'd21, SCAN_STATUS = 6'd22, SCAN_WORDS = 6'd23, SCAN_POINT = 6'd24,
                         SCAN_TRIM_HIGH = 6'd25, SCAN_TRIM_LOW = 6'd26, SCAN_DELAY_EARLY = 6'd27,
                         SCAN_DELAY_LATE = 6'd28, SCAN_ERRORS_PREV0 = 6'd29, SCAN_ERRORS_PREV1 = 6'd30,
                         DETECT_THRESHOLD = 6'd33;

  localparam int SCAN_TOLERANCE = 2;
  // In scan_eye the CDR's phase error reached 0.12 UI over 1024 words of lock before the scan, so
  // the band leaves it 0.08 UI and stays far inside the 0.5 UI by which a scan that moved the data
  // clocks dragged it.
  localparam real TRACKING_BAND_UI = 0.2;

  // The monitor is back at its detect setting: the data delay, and the threshold on either side.
  function automatic logic monitor_at_detect();
    int base, high, low;
    base = $signed(dut.monitor_base);
    high = base + int'(dut.detect_threshold) > 127 ? 127 : base + int'(dut.detect_threshold);
    low  = base - int'(dut.detect_threshold) < -128 ? -128 : base - int'(dut.detect_threshold);
    return !dut.scan_busy && monitor_delay == delay
           && ($signed(monitor_trim) == high || $signed(monitor_trim) == low);
  endfunction

  function automatic logic scan_steady();
    return !scan_codes_moved && live_phase_max_ui <= TRACKING_BAND_UI;
  endfunction

  function automatic string scan_figures();
    string points;
    points = "";
    foreach (point_phase_ui[k])
      points = {points, k == 0 ? "" : ",", $sformatf("%.3f", point_phase_ui[k])};
    return $sformatf("scan_points=%0d live_phase_error_max_ui=%.4f phase_error_max_ui=%.4f tracking_band_ui=%.2f data_codes_moved=%0d point_phase_error_ui=%s",
                     scan_points, live_phase_max_ui, scan_phase_max_ui, TRACKING_BAND_UI, scan_codes_moved,
                     points == "" ? "none" : points);
  endfunction

  // starts a scan and polls its status until it is no longer busy
  task automatic run_scan(input logic [31:0] control, input real limit_us, output logic [31:0] status);
    real started_us;
    write_register(SCAN_CONTROL, control);
    started_us = now_us();
    repeat (2) @(negedge word_clk);
    do
      read_register(SCAN_STATUS, status);
    while (status[0] && now_us() < started_us + limit_us);
  endtask

  // edge fields: [9:0] average in half steps, [19:10] after a 0, [29:20] after a 1
  function automatic real edge_average(input logic [31:0] field);
    return real'($signed(field[9:0])) / 2.0;
  endfunction

  function automatic int edge_class(input logic [31:0] field, input int previous);
    return previous == 0 ? int'($signed(field[19:10])) : int'($signed(field[29:20]));
  endfunction

  // MODEL EYE AT THE MONITOR
  // At the data delay code the monitor samples where data slicer 0 does. Its input is read from
  // the model without its noise. A sample is a one when it lies above the
  // monitor's threshold at its trim in use, and its class is the monitor's previous decision. The
  // time margin of a sample is found by evaluating the slicer input at the sampling instants that
  // other monitor delay codes give. A sample that passes at the present reach is taken to pass at
  // every code inside it, so only one evaluation is made for most samples.
  logic eye_on = 1'b0;
  int   eye_delay;
  real  step_v, hysteresis_v, monitor_offset_v, delay_table_s [128];
  real  one_margin_v [2], zero_margin_v [2];
  int   early_reach [2], late_reach [2];
  logic previous_bit;
  int   eye_samples;

  task automatic eye_clear(input int trained_delay);
    step_v           = model_params::value("slicer_trim_step_v");
    hysteresis_v     = model_params::value("slicer_hysteresis_v");
    monitor_offset_v = model_params::slicer_offset(8);
    for (int code = 0; code < 128; code++)
      delay_table_s[code] = model_params::value("delay_s", code);
    eye_delay = trained_delay;
    for (int c = 0; c < 2; c++) begin
      one_margin_v[c]  = 1.0;
      zero_margin_v[c] = 1.0;
      early_reach[c]   = -1;
      late_reach[c]    = -1;
    end
    previous_bit = 1'b0;
    eye_samples = 0;
  endtask

  function automatic logic eye_passes(input real at_s, input real threshold, input logic value, input int code);
    real v;
    v = lane.frontend.voltage(at_s + delay_table_s[code] - delay_table_s[eye_delay]);
    return (v > threshold) == value;
  endfunction

  // codes error-free in one direction: a fresh walk outward while reach is -1, else inward from it
  function automatic int eye_reach(input real at_s, input real threshold, input logic value, input int reach,
                                   input int direction);
    int j, limit;
    limit = direction < 0 ? eye_delay : 127 - eye_delay;
    j = reach;
    if (j < 0) begin
      j = 0;
      while (j < limit && eye_passes(at_s, threshold, value, eye_delay + direction * (j + 1)))
        j++;
    end else
      while (j > 0 && !eye_passes(at_s, threshold, value, eye_delay + direction * j))
        j--;
    return j;
  endfunction

  task automatic eye_sample();
    real  v, threshold, at_s;
    int   c;
    logic value;
    v         = lane.held_v[8];
    c         = previous_bit;
    threshold = monitor_offset_v + real'($signed(dut.monitor_base)) * step_v + (c != 0 ? -hysteresis_v : hysteresis_v);
    value     = v > threshold;
    at_s      = $realtime * 1e-12;
    if (value && v - threshold < one_margin_v[c])
      one_margin_v[c] = v - threshold;
    if (!value && threshold - v < zero_margin_v[c])
      zero_margin_v[c] = threshold - v;
    early_reach[c] = eye_reach(at_s, threshold, value, early_reach[c], -1);
    late_reach[c]  = eye_reach(at_s, threshold, value, late_reach[c], 1);
    previous_bit = value;
    eye_samples++;
  endtask

  always @(posedge lane.held_clock[8])
    if (eye_on)
      eye_sample();

  // DATA CODES AND PHASE DURING A SCAN
  // The scan moves the monitor alone. While it is busy in LOCKED, the data and edge trims, the data
  // delay, the band and the CDR's gear must hold, and the CDR's phase error must stay in its
  // tracking band at every scan point. A loss ends the scan a word after the sequencer left LOCKED.
  // The band is judged on the points before silent_at_us alone, because a silent transmitter gives
  // the phase detector no transitions to track, so the phase walks off until the loss ends the
  // scan. The largest error over all points is still printed.
  real         scan_phase_max_ui = 0.0;
  real         live_phase_max_ui = 0.0;
  real         locked_phase_max_ui = 0.0;   // over a window of the same lock before the scan
  logic        phase_watch = 1'b0;
  int          scan_points = 0;
  real         point_phase_ui [$];          // largest phase error of each scan point
  logic        scan_codes_moved = 1'b0;
  logic        scan_seen = 1'b0;
  logic [63:0] scan_trims;
  logic [6:0]  scan_data_delay;
  logic [3:0]  scan_band;
  logic        scan_track;

  always @(posedge clk250) begin
    if (phase_watch && magnitude(phase_error_ui) > locked_phase_max_ui)
      locked_phase_max_ui = magnitude(phase_error_ui);
    if (dut.scan_busy && dut.in_locked_state) begin
      if (!scan_seen) begin
        scan_seen       = 1'b1;
        scan_trims      = trim;
        scan_data_delay = delay;
        scan_band       = band;
        scan_track      = dut.cdr_track;
      end
      if (trim != scan_trims || delay != scan_data_delay || band != scan_band || dut.cdr_track != scan_track)
        scan_codes_moved = 1'b1;
      if (dut.scan_at_point && magnitude(phase_error_ui) > scan_phase_max_ui)
        scan_phase_max_ui = magnitude(phase_error_ui);
      if (dut.scan_at_point && point_phase_ui.size() > 0
          && magnitude(phase_error_ui) > point_phase_ui[point_phase_ui.size() - 1])
        point_phase_ui[point_phase_ui.size() - 1] = magnitude(phase_error_ui);
      if (dut.scan_at_point && (silent_at_us < 0.0 || now_us() < silent_at_us)
          && magnitude(phase_error_ui) > live_phase_max_ui)
        live_phase_max_ui = magnitude(phase_error_ui);
    end
  end

  always @(posedge dut.scan_at_point) begin
    scan_points++;
    point_phase_ui.push_back(0.0);
  end

  // last trim step above (or below) the threshold that every sample of the class clears
  function automatic int steps_inside(input real margin_v);
    return int'($ceil(margin_v / step_v)) - 1;
  endfunction

  // inject single bit errors on the data bits, one every 20 clk250 cycles
  task automatic inject_lane_errors(input int count);
    for (int i = 0; i < count; i++) begin
      repeat (20) @(negedge clk250);
      flip = 8'd1 << (i % 8);
      @(negedge clk250);
      flip = '0;
    end
  endtask

  // ACTIVITY RECORD
  // +activity=FILE writes the logic's inputs at every change and its registered outputs at every
  // falling word clock, from reset to the end of a window of locked traffic, which the flow
  // replays on the routed netlist for its power report (tb/replay_tb.sv). The window opens
  // ACTIVITY_DELAY_US after the first lock.
  localparam real ACTIVITY_DELAY_US = 2.0;
  localparam real ACTIVITY_WINDOW_US = 4.0;

  int   activity_file = 0;
  logic activity_window = 1'b0;

  task automatic record_inputs();
    $fdisplay(activity_file, "i %.3f %b %b %b %h %h %h %b %h %h", $realtime, clk250, ref_clk, rst_n, logic_dq, logic_eq,
              logic_mq, bus_write, bus_addr, bus_wdata);
  endtask

  initial begin
    string path;
    if ($value$plusargs("activity=%s", path)) begin
      activity_file = $fopen(path, "w");
      if (activity_file == 0)
        $fatal(1, "cannot write %s", path);
      // the starting values, before the reset falls at 1 ps
      #0.5 record_inputs();
    end
  end

  always @(clk250, ref_clk, rst_n, logic_dq, logic_eq, logic_mq, bus_write, bus_addr, bus_wdata)
    if (activity_file != 0)
      record_inputs();

  always @(negedge word_clk)
    if (activity_file != 0)
      $fdisplay(activity_file, "o %.3f %h %b %b %h %h %h %h %h %h %b %h %h", $realtime, word, locked, demux_rst, band,
                fine, ctle1, ctle2, delay, trim, mute, monitor_trim, monitor_delay);

  always @(posedge locked)
    if (activity_file != 0 && !activity_window) begin
      activity_window = 1'b1;
      wait_us(ACTIVITY_DELAY_US);
      $fdisplay(activity_file, "w %.3f", $realtime);
      wait_us(ACTIVITY_WINDOW_US);
      $fdisplay(activity_file, "e %.3f", $realtime);
      $fclose(activity_file);
      activity_file = 0;
    end

  // SUPPLY AND TEMPERATURE DRIFT
  // The ring crosses the whole span of ring_drift_ppm at 50 ppm/us. The blocks row ring_drift_supply
  // holds the supply's share of the span to 0.5 % for 10 % of supply, so a supply ramp of 5 % in 100 us
  // moves the regulated ring by at most 25 ppm/us, and temperature far slower.
  localparam real DRIFT_START_US = 2.0;         // after lock
  localparam real DRIFT_RATE_PPM_PER_US = 50.0;
  localparam real DRIFT_HOLD_US = 20.0;

  logic drift_case;
  real  drift_from_ppm = 0.0;
  real  drift_to_ppm = 0.0;
  logic drift_watch = 1'b0;                     // from lock to the end of the case
  int   fine_lowest = 255;
  int   fine_highest = 0;
  int   words_not_locked = 0;
  int   words_not_synced = 0;

  assign drift_case = case_name == "supply_temp_drift" || case_name == "supply_temp_drift_down";

  always @(posedge word_clk)
    if (drift_watch) begin
      if (int'(fine) < fine_lowest)
        fine_lowest = int'(fine);
      if (int'(fine) > fine_highest)
        fine_highest = int'(fine);
      if (dut.state != LOCKED_STATE || !locked)
        words_not_locked++;
      if (!dut.synced)
        words_not_synced++;
    end

  // CASES
  logic [31:0] value;
  logic        pass;
  string       details;
  int          errors_read, loop_errors;
  int          slips_seen, drops_seen;
  real         ppm;
  logic [3:0]  trained_band;

  // Reset falls after time zero, so that every asynchronous reset sees an edge.
  initial begin
    #1 rst_n = 1'b0;
    // the ring runs at its starting end from reset on
    if (drift_case) begin
      drift_from_ppm = lane.ring.drift_end(case_name == "supply_temp_drift_down");
      drift_to_ppm = lane.ring.drift_end(case_name == "supply_temp_drift");
      lane.ring.hold_drift(drift_from_ppm);
    end
    #100000;
    rst_n = 1'b1;
    repeat (4) @(posedge word_clk);
    write_register(6'd18, 32'(ctle1_code));
    write_register(6'd19, 32'(ctle2_code));

    case (case_name)

      // ring table for the bench to place the target
      "measure": begin
        foreach (MEASURED_CODES[i])
          for (int b = 0; b < 16; b++) begin
            automatic int code = MEASURED_CODES[i];
            write_register(6'd7, 32'h8000_0000 | 32'(b));
            write_register(6'd8, 32'h8000_0000 | 32'(code));
            wait_us(0.3);
            clear_period();
            wait_us(1.0);
            $display("measure band=%0d fine=%0d mhz=%.4f", b, code, 2.0e6 / (period_sum_ps / period_count));
          end
        $finish;
      end

      // reach lock, hold it for 10 us without a slip
      "lock_0", "lock_p300", "lock_m300", "overshoot_p700", "overshoot_m700", "band_edge",
      "search_ss", "search_ff": begin
        wait_lock(LOCK_LIMIT_US);
        value = fine;
        wait_us(8.0);
        clear_period();
        wait_us(2.0);
        ppm = ring_ppm();
        slips_seen = slips_after_gear;
        drops_seen = lock_drops;
        pass = locked_in_time() && dut.error_code == 0 && slips_seen == 0 && drops_seen == 0
               && ppm < 150.0 && ppm > -150.0 && value >= 16 && value <= 239
               && highest_clk250_mhz() <= SEARCH_LIMIT_MHZ;

        // ring error that the fine set handed to the CDR, read at its last code once the checks are done
        write_register(6'd8, 32'h8000_0000 | 32'(dut.search_fine));
        wait_us(0.3);
        clear_period();
        wait_us(2.0);
        $sformat(details, "lock_time_us=%.3f band=%0d fine=%0d slips_after_gear=%0d drops=%0d ring_ppm=%.0f error_code=%0d gear_us=%.3f fine_set_ppm=%.0f highest_clk250_mhz=%.1f",
                 lock_us, band, value, slips_seen, drops_seen, ppm, dut.error_code, gear_us, ring_ppm(),
                 highest_clk250_mhz());
        report(pass, details);
      end

      // Lock code on the fine DAC's MSB carry, where the CDR's dither switches 127 or 128 units at a
      // step: a lock within 60 us, then 20 us of traffic with no bit error and no lock drop.
      "carry_p300", "carry_0", "carry_m300": begin
        logic [31:0] errors_at_lock, errors_after;
        int          lowest, highest;
        wait_lock(LOCK_LIMIT_US);
        pass = locked_in_time();
        read_register(6'd4, errors_at_lock);
        drops_seen = lock_drops;
        lowest = 255;
        highest = 0;
        repeat (int'(CARRY_WATCH_US * 62.5)) begin
          @(posedge word_clk);
          if (int'(dut.cdr_level) < lowest) lowest = int'(dut.cdr_level);
          if (int'(dut.cdr_level) > highest) highest = int'(dut.cdr_level);
        end
        read_register(6'd4, errors_after);
        pass = pass && locked && lock_drops == drops_seen && dut.error_code == 0 && errors_after == errors_at_lock;
        $sformat(details, "lock_time_us=%.3f band=%0d fine_low=%0d fine_high=%0d bit_errors=%0d drops=%0d error_code=%0d state=%0d",
                 lock_us, band, lowest, highest, errors_after - errors_at_lock, lock_drops - drops_seen,
                 dut.error_code, dut.state);
        report(pass, details);
      end

      "offset_rail": begin
        wait_failed(60.0);
        pass = dut.state == FAILED_STATE && dut.error_code == 4'd5 && lock_us < 0.0;
        $sformat(details, "error_code=%0d state=%0d at_us=%.3f", dut.error_code, dut.state, now_us());
        report(pass, details);
      end

      "cannot_reach": begin
        wait_failed(80.0);
        pass = dut.state == FAILED_STATE && dut.error_code == 4'd3 && lock_us < 0.0;
        $sformat(details, "error_code=%0d state=%0d at_us=%.3f band=%0d fine=%0d", dut.error_code, dut.state,
                 now_us(), band, fine);
        report(pass, details);
      end

      "fine_fold": begin
        wait_failed(60.0);
        pass = dut.state == FAILED_STATE && dut.error_code == 4'd4 && lock_us < 0.0;
        $sformat(details, "error_code=%0d state=%0d at_us=%.3f band=%0d fine=%0d", dut.error_code, dut.state,
                 now_us(), band, fine);
        report(pass, details);
      end

      "edge_late": begin
        wait_failed(80.0);
        pass = dut.state == FAILED_STATE && dut.error_code == 4'd7 && lock_us < 0.0;
        $sformat(details, "error_code=%0d state=%0d at_us=%.3f", dut.error_code, dut.state, now_us());
        report(pass, details);
      end

      // transmitter phase steps by half a UI at event_us
      "relock_step": begin
        wait_lock(event_us);
        pass = locked;
        while (now_us() < event_us + 0.5)
          wait_us(0.1);
        wait_lock(event_us + 10.0);
        pass = pass && locked;
        value = 32'(dut.relocks);
        wait_us(5.0);
        pass = pass && locked && dut.error_code == 0;
        $sformat(details, "lock_time_us=%.3f relocks=%0d drops=%0d locked_at_end=%0d error_code=%0d",
                 lock_us, value, lock_drops, locked, dut.error_code);
        report(pass, details);
      end

      // The transmitter holds its last bit from event_us. Lock must drop into LOS, the relock
      // there must time out in ACQUIRE, and the lane must keep trying instead of stopping.
      "data_stop": begin
        logic [31:0] events;
        logic        left_failed;
        wait_lock(event_us);
        pass = locked;
        while (now_us() < event_us + 5.0)
          wait_us(0.1);
        pass = pass && !locked;
        left_failed = 1'b0;
        while (now_us() < event_us + 40.0) begin
          wait_us(0.1);
          left_failed = left_failed || dut.state == FAILED_STATE;
        end
        read_register(EVENTS, events);
        pass = pass && !left_failed && dut.error_code == 4'd6 && !locked && events[7:0] == 1;
        $sformat(details, "lock_time_us=%.3f drops=%0d error_code=%0d state=%0d losses=%0d relocks=%0d at_us=%.3f",
                 lock_us, lock_drops, dut.error_code, dut.state, events[7:0], dut.relocks, now_us());
        report(pass, details);
      end

      // The demux outputs stay low for 5 us from event_us: lock must drop, and the CDR must relock
      // in data mode without a new training.
      "data_gap": begin
        wait_lock(event_us);
        pass = locked;
        while (now_us() < event_us)
          wait_us(0.1);
        gap = 1'b1;
        wait_us(5.0);
        gap = 1'b0;
        pass = pass && !locked && lock_drops > 0;
        wait_lock(event_us + 20.0);
        pass = pass && locked;
        value = 32'(dut.relocks);
        wait_us(5.0);
        pass = pass && locked && value > 0 && dut.error_code == 0 && dut.trained;
        $sformat(details, "lock_time_us=%.3f drops=%0d relocks=%0d relocked_us=%.3f locked_at_end=%0d error_code=%0d",
                 lock_us, lock_drops, value, now_us() - 5.0, locked, dut.error_code);
        report(pass, details);
      end

      // errors on the lane and from the generator in loopback, counted exactly
      "prbs7_errors", "prbs31_errors": begin
        logic [31:0] test_mode;
        test_mode = case_name == "prbs31_errors" ? 32'h6 : 32'h2;
        write_register(6'd0, test_mode);
        wait_lock(60.0);
        wait_us(1.0);
        pass = locked;
        write_register(6'd0, test_mode | 32'h10);
        inject_lane_errors(10);
        wait_us(1.0);
        read_register(6'd4, value);
        errors_read = value;
        pass = pass && errors_read == 10;

        write_register(6'd0, test_mode | 32'h8);
        wait_us(2.0);
        write_register(6'd0, test_mode | 32'h18);
        for (int i = 0; i < 7; i++) begin
          write_register(6'd0, test_mode | 32'h28);
          repeat (8) @(posedge word_clk);
        end
        wait_us(0.5);
        read_register(6'd4, value);
        loop_errors = value;
        pass = pass && loop_errors == 7;
        $sformat(details, "lock_time_us=%.3f lane_errors=%0d of 10 loopback_errors=%0d of 7",
                 lock_us, errors_read, loop_errors);
        report(pass, details);
      end

      // every code follows its override and returns to the logic's value
      "overrides": begin
        logic [63:0] trims;
        logic [7:0]  cdr_fine_before;
        wait_lock(60.0);
        pass = locked;
        trained_band = band;
        write_register(6'd7, 32'h8000_0000 | 32'(trained_band ^ 4'd5));
        write_register(6'd8, 32'h8000_0025);
        write_register(6'd9, 32'h8000_0001);
        for (int i = 0; i < 8; i++)
          write_register(6'd10 + 6'(i), 32'h8000_0000 | 32'(8'(17 * i - 60)));
        write_register(6'd18, 32'(3'(ctle1_code) ^ 3'd5));
        write_register(6'd19, 32'(3'(ctle2_code) ^ 3'd3));
        write_register(6'd20, 32'd99);
        repeat (2) @(posedge word_clk);
        for (int i = 0; i < 8; i++)
          trims[8*i +: 8] = 8'(17 * i - 60);
        pass = pass && band == (trained_band ^ 4'd5) && fine == 8'h25 && mute && trim == trims
               && ctle1 == (3'(ctle1_code) ^ 3'd5) && ctle2 == (3'(ctle2_code) ^ 3'd3) && delay == 7'd99;
        read_register(6'd8, value);
        pass = pass && value == {1'b1, 7'd0, 8'h25, 8'd0, 8'h25};
        read_register(6'd13, value);
        pass = pass && value == {1'b1, 7'd0, trims[31:24], 8'd0, trims[31:24]};
        read_register(6'd20, value);
        pass = pass && value == 32'd99;

        write_register(6'd7, 32'd0);
        write_register(6'd8, 32'd0);
        write_register(6'd9, 32'd0);
        for (int i = 0; i < 8; i++)
          write_register(6'd10 + 6'(i), 32'd0);
        // the codes reach the ports a word clock after the logic's values
        repeat (2) @(posedge word_clk);
        cdr_fine_before = dut.cdr_fine;
        @(posedge word_clk);
        pass = pass && band == dut.search_band && fine == cdr_fine_before
               && mute == dut.cal_mute && trim == dut.cal_trim && band == trained_band;
        $sformat(details, "lock_time_us=%.3f band=%0d fine=%0d mute=%0d ctle1=%0d ctle2=%0d delay=%0d",
                 lock_us, band, fine, mute, ctle1, ctle2, delay);
        report(pass, details);
      end

      // a restart from the host trains the lane again from the band search
      "restart": begin
        real restart_us;
        wait_lock(60.0);
        pass = locked;
        wait_us(1.0);
        write_register(6'd0, 32'h1);
        repeat (3) @(posedge word_clk);
        pass = pass && !locked && dut.state == RESET_STATE && !dut.trained && mute;
        restart_us = now_us();
        while (!locked && now_us() < restart_us + 60.0)
          wait_us(0.1);
        read_register(6'd5, value);
        pass = pass && locked && dut.error_code == 0 && value > 0;
        $sformat(details, "lock_time_us=%.3f relock_after_restart_us=%.3f lock_ticks=%0d error_code=%0d",
                 lock_us, now_us() - restart_us, value, dut.error_code);
        report(pass, details);
      end

      // After training, a checker out of sync (payload) must not drop lock outside the PRBS test mode.
      "payload_lock": begin
        wait_lock(60.0);
        pass = locked;
        wait_us(1.0);
        write_register(6'd0, 32'h4);
        value = lock_drops;
        wait_us(20.0);
        pass = pass && locked && lock_drops == value && !dut.synced;
        value = lock_drops - value;
        write_register(6'd0, 32'h6);
        wait_us(2.0);
        pass = pass && !locked;
        $sformat(details, "lock_time_us=%.3f drops_in_data_mode=%0d checker_synced=%0d locked_in_test_mode=%0d",
                 lock_us, value, dut.synced, locked);
        report(pass, details);
      end

      // A scan on the model, against the model's own eye at the monitor over 1024 words. Each edge
      // must lie within SCAN_TOLERANCE codes of the eye, because the slicer noise of 1 mV rms
      // (0.45 trim steps) moves the first error by about a step either way, and the scan's
      // 256-word windows see other aggressor patterns than the measurement does. The bench runs
      // scan_hysteresis on a parameter file whose slicers keep 8 mV of hysteresis, and
      // scan_payload on payload after a training on PRBS7, which the scan needs no reference for.
      "scan_eye", "scan_hysteresis", "scan_payload": begin
        logic [31:0] status, high, low, early, late, errors_before, errors_after;
        int          expected [4][2], found [4][2], worst;
        real         scan_us;
        wait_lock(60.0);
        pass = locked;
        if (case_name == "scan_payload") begin
          lane.tx.pattern = "payload";
          wait_us(2.0);
          pass = pass && !dut.synced;
        end
        wait_us(2.0);
        eye_clear(delay);
        eye_on = 1'b1;
        phase_watch = 1'b1;
        repeat (1024) @(posedge word_clk);
        eye_on = 1'b0;
        phase_watch = 1'b0;
        for (int c = 0; c < 2; c++) begin
          expected[0][c] = steps_inside(one_margin_v[c]);
          expected[1][c] = -steps_inside(zero_margin_v[c]);
          expected[2][c] = -early_reach[c];
          expected[3][c] = late_reach[c];
        end

        read_register(6'd4, errors_before);
        scan_us = now_us();
        run_scan(32'h1, 6000.0, status);
        scan_us = now_us() - scan_us;
        read_register(6'd4, errors_after);
        read_register(SCAN_TRIM_HIGH, high);
        read_register(SCAN_TRIM_LOW, low);
        read_register(SCAN_DELAY_EARLY, early);
        read_register(SCAN_DELAY_LATE, late);
        pass = pass && !status[0] && status[1] && status[5:4] == 0 && status[11:8] == 0;
        worst = 0;
        for (int c = 0; c < 2; c++) begin
          found[0][c] = edge_class(high, c);
          found[1][c] = edge_class(low, c);
          found[2][c] = edge_class(early, c);
          found[3][c] = edge_class(late, c);
          for (int d = 0; d < 4; d++)
            if (found[d][c] - expected[d][c] > worst || expected[d][c] - found[d][c] > worst)
              worst = found[d][c] > expected[d][c] ? found[d][c] - expected[d][c] : expected[d][c] - found[d][c];
        end
        pass = pass && worst <= SCAN_TOLERANCE && locked && dut.state == LOCKED_STATE && dut.relocks == 0
               && lock_drops == 0 && scan_steady() && monitor_at_detect()
               && (case_name == "scan_payload" || errors_after == errors_before);
        $sformat(details, "lock_time_us=%.3f scan_us=%.1f status=%h eye_samples=%0d worst_difference=%0d relocks=%0d drops=%0d checker_errors_in_scan=%0d locked_phase_error_max_ui=%.4f",
                 lock_us, scan_us, status, eye_samples, worst, dut.relocks, lock_drops, int'(errors_after - errors_before),
                 locked_phase_max_ui);
        $sformat(details, "%s high=%.1f(%0d,%0d) eye %0d,%0d low=%.1f(%0d,%0d) eye %0d,%0d", details,
                 edge_average(high), found[0][0], found[0][1], expected[0][0], expected[0][1],
                 edge_average(low), found[1][0], found[1][1], expected[1][0], expected[1][1]);
        $sformat(details, "%s early=%.1f(%0d,%0d) eye %0d,%0d late=%.1f(%0d,%0d) eye %0d,%0d %s", details,
                 edge_average(early), found[2][0], found[2][1], expected[2][0], expected[2][1],
                 edge_average(late), found[3][0], found[3][1], expected[3][0], expected[3][1], scan_figures());
        report(pass, details);
      end

      // Reset in the middle of the delay scan: the codes fall back at once, nothing of the scan
      // is left after it, and the lane trains again.
      "scan_reset": begin
        logic [31:0] status;
        logic        moved, fell_back, cleared;
        real         reset_us;
        wait_lock(60.0);
        pass = locked;
        wait_us(1.0);
        write_register(SCAN_CONTROL, 32'h1);
        repeat (4) @(posedge word_clk);
        while (!(dut.scan.direction == 3'd3 && dut.scan.state == 3'd4) && dut.scan_busy)
          wait_us(0.1);
        moved = monitor_delay != delay && delay == scan_data_delay && trim == scan_trims;
        pass = pass && scan_steady();
        #1000 rst_n = 1'b0;
        #100000;
        fell_back = delay == 7'd64 && trim == '0 && monitor_delay == 7'd64 && monitor_trim == '0 && !locked;
        rst_n = 1'b1;
        reset_us = now_us();
        repeat (4) @(posedge word_clk);
        write_register(6'd18, 32'(ctle1_code));
        write_register(6'd19, 32'(ctle2_code));
        read_register(SCAN_STATUS, status);
        cleared = status == 0 && !dut.scan_busy && delay == 7'd64 && trim == '0 && monitor_delay == 7'd64;
        read_register(SCAN_TRIM_HIGH, value);
        cleared = cleared && value == 0;
        while (!locked && now_us() < reset_us + 60.0)
          wait_us(0.1);
        pass = pass && moved && fell_back && cleared && locked && dut.error_code == 0;
        $sformat(details, "lock_time_us=%.3f moved=%0d fell_back=%0d cleared=%0d relock_after_reset_us=%.3f error_code=%0d %s",
                 lock_us, moved, fell_back, cleared, now_us() - reset_us, dut.error_code, scan_figures());
        report(pass, details);
      end

      // Point mode: no errors at the data slicers' point, every one counted once at a trim above
      // the eye, the codes of the point on the monitor alone, and a point out of reach refused.
      "scan_point": begin
        logic [31:0] status, errors_prev0, errors_prev1;
        int          top, inside0, inside1, above0, above1, refused;
        logic        codes_ok;
        real         point_us;
        wait_lock(60.0);
        pass = locked;
        wait_us(1.0);
        top = 127 - $signed(dut.monitor_base);

        write_register(SCAN_POINT, {9'd0, delay, 7'd0, 9'd0});
        run_scan(32'h3, 100.0, status);
        read_register(SCAN_ERRORS_PREV0, errors_prev0);
        read_register(SCAN_ERRORS_PREV1, errors_prev1);
        inside0 = errors_prev0;
        inside1 = errors_prev1;
        pass = pass && status[2:0] == 3'b010 && inside0 == 0 && inside1 == 0;

        // the threshold sits above every one, so each one is an error and no zero is
        write_register(SCAN_POINT, {9'd0, delay + 7'd8, 7'd0, 9'(top)});
        write_register(SCAN_CONTROL, 32'h3);
        repeat (4) @(posedge word_clk);
        while (dut.scan.state != 3'd4 && dut.scan_busy)
          @(posedge word_clk);
        codes_ok = monitor_delay == dut.host_delay + 7'd8 && monitor_trim == 8'(127) && delay == dut.host_delay
                   && trim == dut.cal_trim[63:0];
        point_us = now_us();
        do
          read_register(SCAN_STATUS, status);
        while (status[0] && now_us() < point_us + 100.0);
        read_register(SCAN_ERRORS_PREV0, errors_prev0);
        read_register(SCAN_ERRORS_PREV1, errors_prev1);
        above0 = errors_prev0;
        above1 = errors_prev1;
        // The monitor decides zeros alone, so every error follows a zero. Data slicer 0 takes every
        // fourth bit of PRBS7, which is again a PRBS7, and 2048 of its bits (16 periods and 16 bits)
        // hold 1024 to 1040 ones.
        pass = pass && status[2:0] == 3'b010 && codes_ok && above0 >= 1024 && above0 <= 1040 && above1 == 0;

        write_register(SCAN_POINT, {9'd0, delay, 7'd0, 9'(top + 1)});
        run_scan(32'h3, 100.0, status);
        refused = status[5:4];
        pass = pass && status[2:0] == 3'b110 && refused == 2;
        repeat (2) @(posedge word_clk);
        pass = pass && locked && dut.state == LOCKED_STATE && scan_steady() && monitor_at_detect();
        $sformat(details, "lock_time_us=%.3f inside=%0d,%0d above_trim=%0d errors=%0d,%0d codes_ok=%0d refused_code=%0d %s",
                 lock_us, inside0, inside1, top, above0, above1, codes_ok, refused, scan_figures());
        report(pass, details);
      end

      // Point mode in the PRBS test mode on PRBS31: no error at the data slicers' point, about half
      // of the 2048 bits counted above the eye, and the checker clean and in sync throughout,
      // since the data slicers never move.
      "scan_prbs31": begin
        logic [31:0] status, errors_prev0, errors_prev1, errors_before, errors_after;
        int          top, clean_errors, above, drops_before;
        write_register(6'd0, 32'h6);
        wait_lock(60.0);
        pass = locked;
        wait_us(1.0);
        top = 127 - $signed(dut.monitor_base);
        read_register(6'd4, errors_before);
        drops_before = lock_drops;
        write_register(SCAN_POINT, {9'd0, delay, 7'd0, 9'd0});
        run_scan(32'h3, 100.0, status);
        read_register(SCAN_ERRORS_PREV0, errors_prev0);
        read_register(SCAN_ERRORS_PREV1, errors_prev1);
        clean_errors = errors_prev0 + errors_prev1;
        pass = pass && status[2:0] == 3'b010 && clean_errors == 0;
        write_register(SCAN_POINT, {9'd0, delay, 7'd0, 9'(top)});
        run_scan(32'h3, 100.0, status);
        read_register(SCAN_ERRORS_PREV0, errors_prev0);
        read_register(SCAN_ERRORS_PREV1, errors_prev1);
        read_register(6'd4, errors_after);
        above = errors_prev0 + errors_prev1;
        // 2048 bits of PRBS31 hold 1024 ones on average, 22.6 bits rms
        pass = pass && status[2:0] == 3'b010 && above >= 924 && above <= 1124 && errors_prev1 == 0
               && dut.state == LOCKED_STATE && locked && lock_drops == drops_before && errors_after == errors_before
               && scan_steady();
        $sformat(details, "lock_time_us=%.3f inside=%0d above=%0d (%0d,%0d) status=%h checker_errors_in_scan=%0d drops=%0d %s",
                 lock_us, clean_errors, above, errors_prev0, errors_prev1, status, int'(errors_after - errors_before),
                 lock_drops - drops_before, scan_figures());
        report(pass, details);
      end

      // The host raises the detect's threshold beyond the eye while a full scan is at its fifth
      // point, so that the detect points fail while the data and the lock windows are good. The
      // scan must end on its own code 3 at the next detect point, the sequencer must take the
      // signal for lost, and the lane must lock again once the threshold is back.
      "scan_detect_fail": begin
        logic [31:0] status, events;
        int          code_after, state_after;
        real         raised_us, relock_us;
        wait_lock(60.0);
        pass = locked;
        wait_us(2.0);
        write_register(SCAN_CONTROL, 32'h1);
        repeat (4) @(posedge word_clk);
        while (scan_points < 5 && dut.scan_busy)
          @(posedge word_clk);
        write_register(DETECT_THRESHOLD, 32'd127);
        raised_us = now_us();
        while (dut.scan_busy && now_us() < raised_us + 20.0)
          @(posedge word_clk);
        read_register(SCAN_STATUS, status);
        repeat (2) @(posedge word_clk);
        code_after = dut.error_code;
        state_after = dut.state;
        pass = pass && scan_points == 5 && !status[0] && status[1] && status[5:4] == 3 && state_after == LOS_STATE
               && code_after == 12 && scan_steady() && monitor_at_detect();
        write_register(DETECT_THRESHOLD, 32'd16);
        relock_us = now_us();
        wait_lock(relock_us + LOCK_LIMIT_US);
        relock_us = now_us() - relock_us;
        wait_us(2.0);
        read_register(EVENTS, events);
        pass = pass && locked && dut.state == LOCKED_STATE && events[7:0] == 1 && events[23:16] == 1;
        $sformat(details, "lock_time_us=%.3f scan_error=%0d state_after=%0d code_after=%0d relock_after_us=%.3f losses=%0d signal_losses=%0d %s",
                 lock_us, status[5:4], state_after, code_after, relock_us, events[7:0], events[23:16], scan_figures());
        report(pass, details);
      end

      // The transmitter falls silent from silent_at_us in the middle of a full scan. The scan must
      // end at once with the monitor back at its detect setting, the data slicers' codes where they
      // were, and the lane in LOS waiting for a signal.
      "scan_signal_loss": begin
        logic [31:0] status, events, lane_status;
        logic        busy_at_silence;
        real         end_us;
        wait_lock(60.0);
        pass = locked;
        wait_us(2.0);
        write_register(SCAN_CONTROL, 32'h1);
        while (now_us() < silent_at_us)
          wait_us(0.1);
        busy_at_silence = dut.scan_busy;
        while (dut.scan_busy && now_us() < silent_at_us + 20.0)
          @(posedge word_clk);
        end_us = now_us() - silent_at_us;
        read_register(SCAN_STATUS, status);
        wait_us(5.0);
        read_register(EVENTS, events);
        read_register(STATUS, lane_status);
        pass = pass && busy_at_silence && !status[0] && status[1] && (status[5:4] == 3 || status[5:4] == 1)
               && dut.state == LOS_STATE && !locked && lane_status[17] && !lane_status[16]
               && dut.error_code == 4'd12 && events[23:16] == 1 && scan_steady() && monitor_at_detect();
        $sformat(details, "lock_time_us=%.3f busy_at_silence=%0d scan_error=%0d scan_end_after_us=%.3f state=%0d waiting=%0d signal=%0d losses=%0d signal_losses=%0d error_code=%0d %s",
                 lock_us, busy_at_silence, status[5:4], end_us, dut.state, lane_status[17], lane_status[16],
                 events[7:0], events[23:16], dut.error_code, scan_figures());
        report(pass, details);
      end

      // A restart must train to the band and fine code of a clean start from reset. The second
      // restart of restart_band and restart_fine lands inside a count of the band search or of
      // the fine set's 1024-cycle window.
      "restart_band", "restart_fine", "restart_high", "restart_low": begin
        codes_t     clean;
        real        restart_us, second_us;
        logic       relocked;
        wait_lock(LOCK_LIMIT_US);
        pass = locked_in_time();
        wait_us(3.0);
        clean = lock_codes();

        write_register(CONTROL, 32'h1);
        repeat (2) @(posedge word_clk);
        restart_us = now_us();
        second_us = -1.0;
        if (case_name == "restart_band" || case_name == "restart_fine") begin
          // the second probe of the band search, or the fine set's 1024-cycle count
          if (case_name == "restart_band")
            while (!(dut.frequency.state == SEARCH_BAND_COUNT && (dut.frequency.have_low || dut.frequency.have_high)
                     && dut.frequency.gate) && now_us() < restart_us + 30.0)
              @(posedge word_clk);
          else
            while (!(dut.frequency.state == SEARCH_FINE_COUNT && dut.frequency.window_code == 2'd2 && dut.frequency.gate)
                   && now_us() < restart_us + 50.0)
              @(posedge word_clk);
          wait_us(case_name == "restart_band" ? 1.0 : 6.0);
          write_register(CONTROL, 32'h1);
          repeat (2) @(posedge word_clk);
          second_us = now_us();
          restart_us = second_us;
        end
        while (!locked && now_us() < restart_us + LOCK_LIMIT_US)
          wait_us(0.1);
        relocked = locked;
        wait_us(3.0);
        pass = pass && relocked && locked && dut.error_code == 0 && fine_sets == 2 && same_codes(clean);
        $sformat(details, "lock_time_us=%.3f clean band=%0d fine_set=%0d fine=%0d, after restart band=%0d fine_set=%0d fine=%0d relock_after_restart_us=%.3f second_restart_us=%.3f error_code=%0d",
                 lock_us, clean.band, clean.fine_set, clean.fine, band, fine_set, dut.cdr_level,
                 now_us() - 3.0 - restart_us, second_us, dut.error_code);
        report(pass, details);
      end

      // Restarts timed at the close of a band-search count of the training, one a reference cycle
      // apart. The closing window's answer then crosses the restart's request, and the search must
      // drop it. After the last restart the lane must train to the codes of a clean start.
      "restart_window_end": begin
        codes_t     clean;
        real        restart_us;
        int         stale_before, timed;
        string      crossed;
        logic       relocked;
        wait_lock(LOCK_LIMIT_US);
        pass = locked_in_time();
        wait_us(3.0);
        clean = lock_codes();

        write_register(CONTROL, 32'h1);
        timed = 0;
        crossed = "";
        for (int offset = 0; offset < RACE_OFFSETS; offset++) begin
          restart_us = now_us();
          while (!(dut.state == BAND_STATE && dut.frequency.state == SEARCH_BAND_COUNT && dut.frequency.band != 4'd4
                   && dut.frequency.gate && dut.frequency.ref_left == 10'(RACE_LEFT))
                 && now_us() < restart_us + 30.0)
            @(posedge ref_clk);
          if (now_us() < restart_us + 30.0)
            timed++;
          repeat (offset) @(posedge ref_clk);
          stale_before = stale_answers;
          write_register(CONTROL, 32'h1);
          wait_us(0.5);
          if (stale_answers != stale_before)
            crossed = crossed == "" ? $sformatf("%0d", offset) : $sformatf("%s,%0d", crossed, offset);
        end
        restart_us = now_us();
        while (!locked && now_us() < restart_us + LOCK_LIMIT_US)
          wait_us(0.1);
        relocked = locked;
        wait_us(3.0);
        pass = pass && timed == RACE_OFFSETS && crossed != "" && foreign_counts == 0
               && relocked && locked && dut.error_code == 0 && fine_sets == 2 && same_codes(clean);
        $sformat(details, "lock_time_us=%.3f restarts_timed=%0d crossed_at=%s stale_answers=%0d foreign_counts=%0d clean band=%0d fine_set=%0d fine=%0d, after restarts band=%0d fine_set=%0d fine=%0d relock_after_restart_us=%.3f error_code=%0d",
                 lock_us, timed, crossed == "" ? "none" : crossed, stale_answers, foreign_counts, clean.band,
                 clean.fine_set, clean.fine, band, fine_set, dut.cdr_level, now_us() - 3.0 - restart_us, dut.error_code);
        report(pass, details);
      end

      // The far-end transmitter is off from silent_at_us for silent_us, and the slicers decide on
      // their own noise at the calibrated trims. The lane must drop into LOS, report the lost
      // signal, make no attempt until the signal is back, and then lock again with the edge word
      // aligned.
      "signal_loss": begin
        logic [31:0] events, status, silent_status;
        real         back_us;
        int          relocks_silent, sets_silent, silent_code, attempts_silent;
        logic        relocked;
        wait_lock(LOCK_LIMIT_US);
        pass = locked_in_time();
        while (now_us() < silent_at_us + 5.0)
          wait_us(0.1);
        read_register(STATUS, silent_status);
        silent_code = dut.error_code;
        relocks_silent = dut.relocks;
        sets_silent = fine_sets;
        pass = pass && !locked && dut.state == LOS_STATE && silent_status[17] && !silent_status[16] && silent_code == 12;
        back_us = silent_at_us + silent_us;
        while (now_us() < back_us)
          wait_us(0.1);
        attempts_silent = dut.relocks - relocks_silent + fine_sets - sets_silent;
        pass = pass && dut.state == LOS_STATE && attempts_silent == 0;
        while (!locked && now_us() < back_us + LOCK_LIMIT_US)
          wait_us(0.1);
        relocked = locked;
        wait_us(5.0);
        read_register(EVENTS, events);
        read_register(STATUS, status);
        pass = pass && relocked && locked && dut.state == LOCKED_STATE && !status[5] && dut.synced && dut.clean_words >= 64
               && events[7:0] == 1 && events[23:16] == 1 && status[16] && !status[17] && dut.trained;
        $sformat(details, "lock_time_us=%.3f code_in_silence=%0d waiting_in_silence=%0d attempts_in_silence=%0d relocked_after_us=%.3f losses=%0d signal_losses=%0d relocks=%0d misaligned=%0d checker_synced=%0d clean_words=%0d error_code=%0d",
                 lock_us, silent_code, silent_status[17], attempts_silent,
                 now_us() - 5.0 - back_us, events[7:0], events[23:16], dut.relocks, status[5], dut.synced,
                 dut.clean_words, dut.error_code);
        report(pass, details);
      end

      // The transmitter is silent from reset, so the first training fails on noise and the lane
      // waits in FAILED. Once the signal appears the lane must train again and lock, with no host
      // write after the CTLE codes.
      "powerup_no_signal": begin
        logic [31:0] events, status;
        real         back_us;
        int          failed_code;
        logic        failed_in_silence;
        back_us = silent_at_us + silent_us;
        while (now_us() < back_us)
          wait_us(0.1);
        failed_in_silence = dut.state == FAILED_STATE && lock_us < 0.0;
        failed_code = dut.error_code;
        while (!locked && now_us() < back_us + LOCK_LIMIT_US)
          wait_us(0.1);
        value = 32'(locked);
        wait_us(5.0);
        read_register(EVENTS, events);
        read_register(STATUS, status);
        pass = failed_in_silence && value[0] && locked && dut.state == LOCKED_STATE && dut.synced && !status[5]
               && events[31:24] == 1 && fine_sets == 2;
        $sformat(details, "failed_in_silence=%0d failed_code=%0d lock_after_signal_us=%.3f retries=%0d fine_sets=%0d checker_synced=%0d error_code=%0d",
                 failed_in_silence, failed_code, lock_us - back_us, events[31:24], fine_sets, dut.synced, dut.error_code);
        report(pass, details);
      end

      // The model's ring steps by ring_step_ppm while the transmitter is silent, beyond what the
      // fine range leaves on that side of the held code: toward the rail nearer the lock code in
      // loss_ring_step, slower in loss_ring_slow. The data returns before the first relock, so that
      // the relock meets the moved ring, which no fine code of the held band can match. The lane
      // must lock again through a new training from LOS, with the checker clean from then on. In
      // loss_ring_step the frequency check must be what stops the relock.
      "loss_ring_step", "loss_ring_slow": begin
        logic [31:0] events;
        real         back_us, step_ppm;
        int          relocks_at_back, sets_at_lock, checks_at_back, new_errors;
        logic        settled;
        wait_lock(LOCK_LIMIT_US);
        pass = locked_in_time();
        while (now_us() < silent_at_us + 1.0)
          wait_us(0.1);
        if (case_name == "loss_ring_slow")
          step_ppm = -ring_step_ppm;
        else
          step_ppm = fine >= 8'd128 ? -ring_step_ppm : ring_step_ppm;
        // a step made as a 1 us ramp of the model's drift
        lane.ring.set_drift(step_ppm);
        wait_us(1.0);
        lane.ring.set_drift(0.0);
        back_us = silent_at_us + silent_us;
        while (now_us() < back_us)
          wait_us(0.1);
        relocks_at_back = dut.relocks;
        checks_at_back = check_values.size();
        pass = pass && !locked && dut.state != FAILED_STATE;

        settle_after_loss(back_us, settled, sets_at_lock, events, new_errors);
        pass = pass && settled && relocks_at_back == 0 && dut.relocks >= 1
               && (case_name != "loss_ring_step" || dut.error_code == 4'd11);
        $sformat(details, "lock_time_us=%.3f ring_step_ppm=%.0f relocked_after_us=%.3f fine_sets=%0d relocks=%0d losses=%0d rail_retrains=%0d band=%0d fine=%0d errors_after_lock=%0d checker_synced=%0d clean_words=%0d check_counts=%s foreign_counts=%0d error_code=%0d",
                 lock_us, lane.ring.drift_ppm, now_us() - 5.0 - back_us, sets_at_lock, dut.relocks, events[7:0],
                 events[15:8], band, fine, new_errors, dut.synced, dut.clean_words,
                 check_counts(checks_at_back), foreign_counts, dut.error_code);
        report(pass, details);
      end

      // The model's ring steps by ring_step_ppm at event_us while the data goes on, toward the rail
      // nearer the lock code. The CDR then slips with its lock windows good, so only the counts
      // of LOCKED can see the loss. The lane must then lock again through a new training.
      "locked_ring_step": begin
        logic [31:0] events;
        real         loss_us;
        int          sets_at_lock, checks_at_step, new_errors;
        logic        dropped, settled;
        wait_lock(LOCK_LIMIT_US);
        pass = locked_in_time();
        while (now_us() < event_us)
          wait_us(0.1);
        checks_at_step = check_values.size();
        lane.ring.set_drift(fine >= 8'd128 ? -ring_step_ppm : ring_step_ppm);
        wait_us(1.0);
        lane.ring.set_drift(0.0);
        pass = pass && lock_drops == 0;

        while (locked && now_us() < event_us + LOSS_LOCK_LIMIT_US)
          wait_us(0.1);
        dropped = !locked;
        loss_us = now_us();
        settle_after_loss(loss_us, settled, sets_at_lock, events, new_errors);
        pass = pass && dropped && settled;
        $sformat(details, "lock_time_us=%.3f ring_step_ppm=%.0f loss_after_us=%.3f relocked_after_us=%.3f fine_sets=%0d relocks=%0d losses=%0d rail_retrains=%0d band=%0d fine=%0d errors_after_lock=%0d checker_synced=%0d clean_words=%0d check_counts=%s foreign_counts=%0d error_code=%0d",
                 lock_us, lane.ring.drift_ppm, loss_us - event_us, now_us() - 5.0 - loss_us, sets_at_lock,
                 dut.relocks, events[7:0], events[15:8], band, fine, new_errors, dut.synced,
                 dut.clean_words, check_counts(checks_at_step), foreign_counts, dut.error_code);
        report(pass, details);
      end

      // The ring drifts faster after lock until the CDR's fine code comes near its low rail. The
      // lane must retrain with code 10 and its status bit, lock again in another band with the
      // edge word aligned, and never change band while locked. The drift stops once the lane
      // leaves LOCKED, since a true temperature ramp is far slower than this one and would not
      // move the ring during a training.
      "fine_drift": begin
        logic [31:0] events, status;
        logic [3:0]  clean_band;
        logic [7:0]  rail_level;
        real         rail_us;
        logic        relocked;
        wait_lock(LOCK_LIMIT_US);
        pass = locked_in_time();
        wait_us(2.0);
        clean_band = band;

        // The worst place sits halfway between two bands' middle codes, so the search may lock high
        // or low in a band. The drift runs toward the nearer rail, where a faster ring lowers the code.
        lane.ring.set_drift(fine >= 8'd128 ? -drift_ppm_per_us : drift_ppm_per_us);
        while (dut.state == LOCKED_STATE && now_us() < 1500.0) begin
          rail_level = dut.cdr_level;
          @(posedge word_clk);
        end
        lane.ring.set_drift(0.0);
        rail_us = now_us();
        pass = pass && dut.error_code == 4'd10 && dut.state == BAND_STATE && lock_drops == 1;
        while (!locked && now_us() < rail_us + LOCK_LIMIT_US)
          wait_us(0.1);
        relocked = locked;
        wait_us(5.0);
        read_register(EVENTS, events);
        read_register(STATUS, status);
        pass = pass && relocked && locked && !status[5] && status[7] && events[15:8] == 1 && events[7:0] == 0
               && band != clean_band && fine >= 16 && fine <= 239 && band_moves_locked == 0
               && dut.error_code == 4'd10;
        $sformat(details, "lock_time_us=%.3f band=%0d rail_us=%.3f rail_level=%0d ring_drift_ppm=%.0f relocked_after_us=%.3f band=%0d fine=%0d rail_retrains=%0d losses=%0d status=%h band_moves_locked=%0d error_code=%0d",
                 lock_us, clean_band, rail_us, rail_level, lane.ring.drift_ppm, now_us() - 5.0 - rail_us,
                 band, fine, events[15:8], events[7:0], status[15:0], band_moves_locked, dut.error_code);
        report(pass, details);
      end

      // The ring starts at one end of ring_drift_ppm, the least in supply_temp_drift and the greatest
      // in supply_temp_drift_down, and once locked drifts to the other end at a constant rate, then
      // holds there. The lane must stay in LOCKED throughout with the checker in sync and no error
      // counted, with no relock, loss or rail retrain, and the fine code must never reach a rail.
      "supply_temp_drift", "supply_temp_drift_down": begin
        logic [31:0] events, status, errors_at_lock, errors_now;
        logic [7:0]  fine_at_lock;
        real         rate;
        int          rail_distance;
        wait_lock(LOCK_LIMIT_US);
        pass = locked_in_time() && dut.error_code == 0 && dut.synced;
        fine_at_lock = fine;
        drift_watch = locked;
        read_register(6'd4, errors_at_lock);
        wait_us(DRIFT_START_US);

        rate = drift_to_ppm >= drift_from_ppm ? DRIFT_RATE_PPM_PER_US : -DRIFT_RATE_PPM_PER_US;
        lane.ring.set_drift(rate);
        wait_us((drift_to_ppm - drift_from_ppm) / rate);
        lane.ring.hold_drift(drift_to_ppm);
        wait_us(DRIFT_HOLD_US);

        read_register(6'd4, errors_now);
        read_register(EVENTS, events);
        read_register(STATUS, status);
        drift_watch = 1'b0;
        rail_distance = fine_lowest < 255 - fine_highest ? fine_lowest : 255 - fine_highest;
        pass = pass && locked && dut.state == LOCKED_STATE && words_not_locked == 0 && lock_drops == 0
               && dut.relocks == 0 && events[15:0] == 0 && !status[7] && !status[5] && words_not_synced == 0
               && errors_now == errors_at_lock && rail_distance > 0 && band_moves_locked == 0
               && dut.error_code == 0;
        $sformat(details, "lock_time_us=%.3f band=%0d drift_from_ppm=%.0f drift_to_ppm=%.0f drift_span_ppm=%.0f drift_ppm_per_us=%.2f fine_at_lock=%0d fine_at_end=%0d fine_lowest=%0d fine_highest=%0d rail_distance=%0d errors_after_lock=%0d words_not_locked=%0d words_not_synced=%0d drops=%0d relocks=%0d losses=%0d rail_retrains=%0d status=%h error_code=%0d at_us=%.3f",
                 lock_us, band, drift_from_ppm, drift_to_ppm, magnitude(drift_to_ppm - drift_from_ppm), rate,
                 fine_at_lock, fine, fine_lowest, fine_highest, rail_distance, int'(errors_now - errors_at_lock),
                 words_not_locked, words_not_synced, lock_drops, dut.relocks, events[7:0], events[15:8],
                 status[15:0], dut.error_code, now_us());
        report(pass, details);
      end

      // The reference stops before the first tick.
      "no_reference": begin
        wait_failed(100.0);
        pass = dut.state == FAILED_STATE && dut.error_code == 4'd1 && lock_us < 0.0;
        $sformat(details, "error_code=%0d state=%0d at_us=%.3f", dut.error_code, dut.state, now_us());
        report(pass, details);
      end

      // The frequency counter never answers, as if its crossing had failed.
      "band_timeout": begin
        force dut.frequency.count_answer = 1'b0;
        wait_failed(60.0);
        release dut.frequency.count_answer;
        pass = dut.state == FAILED_STATE && dut.error_code == 4'd2 && lock_us < 0.0;
        $sformat(details, "error_code=%0d state=%0d at_us=%.3f", dut.error_code, dut.state, now_us());
        report(pass, details);
      end

      // One transition a word (track_timeout) passes the balance window but never fills a lock
      // window, and payload (prbs_timeout) never lets the checker synchronise.
      "track_timeout", "prbs_timeout": begin
        wait_failed(80.0);
        pass = dut.state == FAILED_STATE && dut.error_code == (case_name == "track_timeout" ? 4'd8 : 4'd9)
               && lock_us < 0.0;
        $sformat(details, "error_code=%0d state=%0d at_us=%.3f", dut.error_code, dut.state, now_us());
        report(pass, details);
      end

      // Nine unequal slicer offsets: every trim within one step of the one that cancels its offset.
      "offset_spread": begin
        real step, offset, ideal, worst_step;
        string trims;
        wait_lock(LOCK_LIMIT_US);
        pass = locked_in_time() && dut.error_code == 0;
        step = model_params::value("slicer_trim_step_v");
        worst_step = 0.0;
        trims = "";
        for (int k = 0; k < 9; k++) begin
          offset = model_params::slicer_offset(k);
          ideal = -offset / step;
          if (magnitude(real'($signed(dut.cal_trim[8*k +: 8])) - ideal) > worst_step)
            worst_step = magnitude(real'($signed(dut.cal_trim[8*k +: 8])) - ideal);
          $sformat(trims, "%s%s%0d/%.1f", trims, k == 0 ? "" : ",", $signed(dut.cal_trim[8*k +: 8]), ideal);
        end
        pass = pass && worst_step <= 1.0;
        $sformat(details, "lock_time_us=%.3f trims=%s worst_steps=%.2f error_code=%0d",
                 lock_us, trims, worst_step, dut.error_code);
        report(pass, details);
      end

      default:
        $fatal(1, "unknown case %s", case_name);
    endcase
    $finish;
  end

endmodule
