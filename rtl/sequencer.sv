// Training sequence from reset to lock, with a time-out and an error code in every state.
module sequencer #(
  parameter int SETTLE_TICKS  = 2,    // ticks of 64 ref_clk cycles, 1.024 us
  parameter int BAND_TICKS    = 16,
  parameter int FINE_TICKS    = 40,
  parameter int ACQUIRE_TICKS = 16,
  parameter int TRACK_TICKS   = 8,
  parameter int PRBS_TICKS    = 8,
  parameter int FREQ_TICKS    = 10,   // one 512-cycle count is 8 ticks
  parameter int LOS_TICKS     = 4,    // between attempts after a loss
  parameter int NO_REF_WORDS  = 4095,
  parameter int CLEAN_WORDS   = 64,
  parameter int RAIL_DISTANCE = 8,    // fine codes from either rail while locked
  // A CDR that tracks keeps its phase bounded, so its 512-cycle count lies within the transmitter's
  // 300 ppm (1.2 counts) and one count of quantisation (2 at this scale) from 4096. A ring that
  // slips by 0.2 % is 8 off.
  parameter int FREQ_TOLERANCE = 4    // counts at the 1024-cycle scale
) (
  input  logic        clk,            // word clock
  input  logic        rst_n,
  input  logic        tick,
  input  logic        restart,
  input  logic        prbs_test,

  output logic        freq_start,
  input  logic        band_found,
  input  logic        freq_finished,
  input  logic        freq_fold,
  output logic        freq_check,
  input  logic        check_done,
  input  logic [15:0] freq_count,

  output logic        cal_start,
  input  logic        cal_finished,
  input  logic        cal_rail,

  output logic        cdr_load,
  output logic        cdr_run,
  output logic        cdr_track,
  input  logic [7:0]  cdr_level,      // integer part of the CDR's integrator
  input  logic        balance_ready,
  input  logic        balanced,
  input  logic        lock_ready,
  input  logic        lock_ok,
  input  logic        misaligned,

  input  logic        prbs_synced,
  input  logic [6:0]  clean_words,

  input  logic        detect_ready,
  input  logic        detect_present,
  input  logic        detect_valid,

  output logic [3:0]  state,
  output logic        in_locked_state,
  output logic        in_loop,        // the CDR owns the fine code
  output logic [3:0]  error_code,
  output logic        locked,
  output logic        trained,
  output logic        rail_retrained,
  output logic [7:0]  relocks,
  output logic [7:0]  losses,
  output logic [7:0]  rail_retrains,
  output logic [7:0]  signal_losses,
  output logic [7:0]  retries,        // trainings from FAILED on a new signal
  output logic        waiting,        // in LOS without a signal
  output logic [15:0] lock_ticks
);

  localparam logic [3:0] RESET = 4'd0, BAND = 4'd1, FINE = 4'd2, ACQUIRE = 4'd3, TRACK = 4'd4,
                         PRBS_SYNC = 4'd5, LOCKED = 4'd6, FAILED = 4'd7, LOS = 4'd8, FREQ_CHECK = 4'd9;

  localparam logic [3:0] NO_ERROR = 4'd0, NO_REF = 4'd1, BAND_TIMEOUT = 4'd2, FINE_TIMEOUT = 4'd3,
                         FINE_FOLD = 4'd4, OFFSET_RAIL = 4'd5, ACQUIRE_TIMEOUT = 4'd6,
                         EDGE_ALIGN = 4'd7, TRACK_TIMEOUT = 4'd8, PRBS_TIMEOUT = 4'd9,
                         LOCKED_RAIL = 4'd10, FREQ_MISMATCH = 4'd11, SIGNAL_LOST = 4'd12;

  logic [5:0]  ticks;                 // in the current state
  logic [11:0] words;                 // since the last tick
  logic [1:0]  windows;               // balance window ends in the current state
  logic [1:0]  lock_windows;          // lock window ends in the current state
  logic        relock_next;           // the next attempt after a loss keeps the codes
  logic        checking;              // a check of LOCKED in flight
  logic        absent_seen;           // FAILED has seen no signal since it was entered
  logic        clean, near_rail, freq_ok, check_answer;

  assign clean     = prbs_synced && clean_words >= 7'(CLEAN_WORDS);
  assign locked    = state == LOCKED && (!prbs_test || clean);
  assign near_rail = cdr_level < 8'(RAIL_DISTANCE) || cdr_level > 8'(255 - RAIL_DISTANCE);
  assign freq_ok   = freq_count >= 16'(4096 - FREQ_TOLERANCE) && freq_count <= 16'(4096 + FREQ_TOLERANCE);

  // A check that ends while a request is on its way belongs to an earlier request.
  assign check_answer = check_done && !freq_check;

  // The fine code stays with the CDR through LOS, so that a relock starts from the code it held.
  assign in_locked_state = state == LOCKED;
  assign in_loop         = cdr_run || state == ACQUIRE || state == TRACK || state == PRBS_SYNC
                           || state == FREQ_CHECK || state == LOCKED || state == LOS;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= RESET;
      error_code     <= NO_ERROR;
      ticks          <= '0;
      words          <= '0;
      windows        <= '0;
      lock_windows   <= '0;
      relock_next    <= 1'b0;
      checking       <= 1'b0;
      absent_seen    <= 1'b0;
      waiting        <= 1'b0;
      freq_start     <= 1'b0;
      freq_check     <= 1'b0;
      cal_start      <= 1'b0;
      cdr_load       <= 1'b0;
      cdr_run        <= 1'b0;
      cdr_track      <= 1'b0;
      trained        <= 1'b0;
      rail_retrained <= 1'b0;
      relocks        <= '0;
      losses         <= '0;
      rail_retrains  <= '0;
      signal_losses  <= '0;
      retries        <= '0;
      lock_ticks     <= '0;
    end else begin
      freq_start <= 1'b0;
      freq_check <= 1'b0;
      cal_start  <= 1'b0;
      cdr_load   <= 1'b0;

      if (tick && ticks != '1)
        ticks <= ticks + 6'd1;
      if (!trained && tick && lock_ticks != '1)
        lock_ticks <= lock_ticks + 16'd1;
      words <= tick ? 12'd0 : words + 12'd1;

      if (restart) begin
        state          <= RESET;
        error_code     <= NO_ERROR;
        ticks          <= '0;
        words          <= '0;
        cdr_run        <= 1'b0;
        cdr_track      <= 1'b0;
        checking       <= 1'b0;
        waiting        <= 1'b0;
        trained        <= 1'b0;
        rail_retrained <= 1'b0;
        relocks        <= '0;
        losses         <= '0;
        rail_retrains  <= '0;
        signal_losses  <= '0;
        retries        <= '0;
        lock_ticks     <= '0;
      end else if (words == 12'(NO_REF_WORDS) && state != LOCKED && state != FAILED)
        fail(NO_REF);
      else
        case (state)

          // ring and bias settle
          RESET:
            if (ticks == 6'(SETTLE_TICKS))
              start_training();

          // The flags of the last training still stand while freq_start and cal_start are high.
          BAND:
            if (band_found && !freq_start) begin
              state     <= FINE;
              ticks     <= '0;
              cal_start <= 1'b1;
            end else if (ticks == 6'(BAND_TICKS))
              fail(BAND_TIMEOUT);

          // offset calibration runs beside the fine set
          FINE:
            if (freq_fold)
              fail(FINE_FOLD);
            else if (cal_finished && !cal_start && cal_rail)
              fail(OFFSET_RAIL);
            else if (freq_finished && cal_finished && !cal_start) begin
              state    <= ACQUIRE;
              ticks    <= '0;
              windows  <= '0;
              lock_windows <= '0;
              cdr_load <= 1'b1;
              cdr_run  <= 1'b1;
            end else if (ticks == 6'(FINE_TICKS))
              fail(FINE_TIMEOUT);

          // The first window end in a state closes a window that began before it, so it is skipped.
          ACQUIRE: begin
            cdr_track <= 1'b0;
            if (lock_ready && lock_windows != 0 && misaligned)
              fail(EDGE_ALIGN);
            else if (balance_ready && windows != 0 && balanced) begin
              state     <= TRACK;
              ticks     <= '0;
              windows   <= '0;
              lock_windows <= '0;
              cdr_track <= 1'b1;
            end else if (ticks == 6'(ACQUIRE_TICKS))
              fail(ACQUIRE_TIMEOUT);
            if (balance_ready && windows != '1)
              windows <= windows + 2'd1;
            if (lock_ready && lock_windows != '1)
              lock_windows <= lock_windows + 2'd1;
          end

          TRACK:
            if (lock_ready && windows != 0) begin
              if (misaligned)
                fail(EDGE_ALIGN);
              else if (lock_ok) begin
                state      <= trained && !prbs_test ? FREQ_CHECK : PRBS_SYNC;
                ticks      <= '0;
                windows    <= '0;
                freq_check <= trained && !prbs_test;
              end
            end else if (ticks == 6'(TRACK_TICKS))
              fail(TRACK_TIMEOUT);
            else if (lock_ready && windows != '1)
              windows <= windows + 2'd1;

          PRBS_SYNC:
            if (clean) begin
              state   <= LOCKED;
              ticks   <= '0;
              windows <= '0;
              trained <= 1'b1;
            end else if (ticks == 6'(PRBS_TICKS))
              fail(PRBS_TIMEOUT);

          // A lock that skips the PRBS step must also show the ring on the data's frequency. A CDR
          // that slips keeps its votes balanced and its edges clean, and only the count shows it.
          FREQ_CHECK:
            if (check_answer && freq_ok) begin
              state   <= LOCKED;
              ticks   <= '0;
              windows <= '0;
            end else if (check_answer || ticks == 6'(FREQ_TICKS))
              fail(FREQ_MISMATCH);

          // A band change steps the ring by more than a UI within a few words, so it is never made
          // while locked. A fine code near a rail retrains instead, and the new lock must pass the
          // alignment check again. A lock window without transitions, with one-sided votes or with
          // noisy edges is a loss, and so is a signal-detect pair without a signal. The scan moves
          // only the monitor, so its windows count as any other. Counts run back to back, and one
          // outside the tolerance is a loss as well.
          LOCKED: begin
            if (!checking) begin
              freq_check <= 1'b1;
              checking   <= 1'b1;
            end else if (check_answer)
              checking <= 1'b0;

            if (near_rail) begin
              error_code     <= LOCKED_RAIL;
              rail_retrained <= 1'b1;
              rail_retrains  <= rail_retrains == '1 ? rail_retrains : rail_retrains + 8'd1;
              start_training();
            end else if (detect_ready && !detect_present) begin
              lose_lock();
              lose_signal();
            end else if (checking && check_answer && !freq_ok)
              lose_lock();
            else if (lock_ready && windows != 0 && !lock_ok)
              lose_lock();
            else if (lock_ready && windows != '1)
              windows <= windows + 2'd1;
          end

          // Attempts alternate between a relock on the codes held and a new training, one every
          // LOS_TICKS after the last attempt failed, until one locks. Without a signal the timer
          // waits, and it starts again once a detect pair finds one.
          LOS:
            if (detect_ready && !detect_present) begin
              ticks <= '0;
              if (!waiting)
                lose_signal();
            end else if (!detect_valid || !detect_present)
              ticks <= '0;
            else if (ticks == 6'(LOS_TICKS)) begin
              waiting     <= 1'b0;
              relock_next <= !relock_next;
              if (relock_next) begin
                state        <= ACQUIRE;
                ticks        <= '0;
                windows      <= '0;
                lock_windows <= '0;
                cdr_run      <= 1'b1;
                relocks      <= relocks == '1 ? relocks : relocks + 8'd1;
              end else
                start_training();
            end else
              waiting <= 1'b0;

          // A lane that failed with a signal present waits for the host. One that sees the signal
          // go and come back trains again, so it never loops without a gap between its attempts.
          FAILED:
            if (detect_ready && !detect_present)
              absent_seen <= 1'b1;
            else if (detect_ready && absent_seen) begin
              retries <= retries == '1 ? retries : retries + 8'd1;
              start_training();
            end

          default: ;
        endcase
    end

  task automatic start_training();
    state      <= BAND;
    ticks      <= '0;
    freq_start <= 1'b1;
    cdr_run    <= 1'b0;
    cdr_track  <= 1'b0;
    checking   <= 1'b0;
  endtask

  task automatic lose_signal();
    waiting       <= 1'b1;
    error_code    <= SIGNAL_LOST;
    signal_losses <= signal_losses == '1 ? signal_losses : signal_losses + 8'd1;
  endtask

  task automatic lose_lock();
    state       <= LOS;
    ticks       <= '0;
    cdr_run     <= 1'b0;
    cdr_track   <= 1'b0;
    relock_next <= 1'b1;
    checking    <= 1'b0;
    losses      <= losses == '1 ? losses : losses + 8'd1;
  endtask

  // A lane that has been trained keeps trying from LOS, and one that has not stops in FAILED.
  task automatic fail(input logic [3:0] code);
    state       <= trained ? LOS : FAILED;
    ticks       <= '0;
    absent_seen <= 1'b0;
    error_code  <= code;
    cdr_run     <= 1'b0;
    cdr_track   <= 1'b0;
  endtask

endmodule
