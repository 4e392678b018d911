// Training sequence from reset to lock, with a time-out and an error code in every state.
module sequencer #(
  parameter int SETTLE_TICKS  = 2,    // ticks of 64 ref_clk cycles, 1.024 us
  parameter int BAND_TICKS    = 16,
  parameter int FINE_TICKS    = 40,
  parameter int ACQUIRE_TICKS = 16,
  parameter int TRACK_TICKS   = 8,
  parameter int PRBS_TICKS    = 8,
  parameter int LOS_TICKS     = 4,    // between attempts after a loss
  parameter int NO_REF_WORDS  = 4095,
  parameter int CLEAN_WORDS   = 64,
  parameter int RAIL_DISTANCE = 8     // fine codes from either rail while locked
) (
  input  logic        clk,            // word clock
  input  logic        rst_n,
  input  logic        tick,
  input  logic        restart,
  input  logic        prbs_test,
  input  logic        hold,           // margin scan running, lock windows ignored

  output logic        freq_start,
  input  logic        band_found,
  input  logic        freq_finished,
  input  logic        freq_fold,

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

  output logic [3:0]  state,
  output logic [3:0]  error_code,
  output logic        locked,
  output logic        trained,
  output logic        rail_retrained,
  output logic [7:0]  relocks,
  output logic [7:0]  losses,
  output logic [7:0]  rail_retrains,
  output logic [15:0] lock_ticks
);

  localparam logic [3:0] RESET = 4'd0, BAND = 4'd1, FINE = 4'd2, ACQUIRE = 4'd3, TRACK = 4'd4,
                         PRBS_SYNC = 4'd5, LOCKED = 4'd6, FAILED = 4'd7, LOS = 4'd8;

  localparam logic [3:0] NO_ERROR = 4'd0, NO_REF = 4'd1, BAND_TIMEOUT = 4'd2, FINE_TIMEOUT = 4'd3,
                         FINE_FOLD = 4'd4, OFFSET_RAIL = 4'd5, ACQUIRE_TIMEOUT = 4'd6,
                         EDGE_ALIGN = 4'd7, TRACK_TIMEOUT = 4'd8, PRBS_TIMEOUT = 4'd9,
                         LOCKED_RAIL = 4'd10;

  logic [5:0]  ticks;                 // in the current state
  logic [11:0] words;                 // since the last tick
  logic [1:0]  windows;               // balance window ends in the current state
  logic [1:0]  lock_windows;          // lock window ends in the current state
  logic        relock_next;           // the next attempt after a loss keeps the codes
  logic        clean, near_rail;

  assign clean     = prbs_synced && clean_words >= 7'(CLEAN_WORDS);
  assign locked    = state == LOCKED && (!prbs_test || clean);
  assign near_rail = cdr_level < 8'(RAIL_DISTANCE) || cdr_level > 8'(255 - RAIL_DISTANCE);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= RESET;
      error_code     <= NO_ERROR;
      ticks          <= '0;
      words          <= '0;
      windows        <= '0;
      lock_windows   <= '0;
      relock_next    <= 1'b0;
      freq_start     <= 1'b0;
      cal_start      <= 1'b0;
      cdr_load       <= 1'b0;
      cdr_run        <= 1'b0;
      cdr_track      <= 1'b0;
      trained        <= 1'b0;
      rail_retrained <= 1'b0;
      relocks        <= '0;
      losses         <= '0;
      rail_retrains  <= '0;
      lock_ticks     <= '0;
    end else begin
      freq_start <= 1'b0;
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
        trained        <= 1'b0;
        rail_retrained <= 1'b0;
        relocks        <= '0;
        losses         <= '0;
        rail_retrains  <= '0;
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
                state   <= trained && !prbs_test ? LOCKED : PRBS_SYNC;
                ticks   <= '0;
                windows <= '0;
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

          // A band change steps the ring by more than a UI within a few words, so it is never made
          // while locked. A fine code near a rail retrains instead, and the new lock must pass the
          // alignment check again. A lock window without transitions, with one-sided votes or with
          // noisy edges is a loss. The scan makes errors on purpose, so its windows are ignored,
          // and so is the first one after it.
          LOCKED:
            if (near_rail) begin
              error_code     <= LOCKED_RAIL;
              rail_retrained <= 1'b1;
              rail_retrains  <= rail_retrains == '1 ? rail_retrains : rail_retrains + 8'd1;
              start_training();
            end else if (hold)
              windows <= '0;
            else if (lock_ready && windows != 0 && !lock_ok) begin
              state       <= LOS;
              ticks       <= '0;
              cdr_run     <= 1'b0;
              cdr_track   <= 1'b0;
              relock_next <= 1'b1;
              losses      <= losses == '1 ? losses : losses + 8'd1;
            end else if (lock_ready && windows != '1)
              windows <= windows + 2'd1;

          // Attempts alternate between a relock on the codes held and a new training, one every
          // LOS_TICKS after the last attempt failed, until one locks.
          LOS:
            if (ticks == 6'(LOS_TICKS)) begin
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
  endtask

  // A lane that has been trained keeps trying from LOS, and one that has not stops in FAILED.
  task automatic fail(input logic [3:0] code);
    state      <= trained ? LOS : FAILED;
    ticks      <= '0;
    error_code <= code;
    cdr_run    <= 1'b0;
    cdr_track  <= 1'b0;
  endtask

endmodule
