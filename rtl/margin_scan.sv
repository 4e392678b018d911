// Eye-margin scan on the data-slicer trims and the data-clock delay, out from the trained point.
module margin_scan #(
  parameter int SETTLE_WORDS  = 8,    // after a code change, before counting
  parameter int RECOVER_WORDS = 64,   // back at the trained point after a point with errors
  parameter int SYNC_WORDS    = 8,    // clean predicted words in a row to load the reference
  parameter int SYNC_LIMIT    = 4095  // words without sync at the trained point: lock lost
) (
  input  logic              clk,            // word clock
  input  logic              rst_n,
  input  logic              start,
  input  logic              point_mode,
  input  logic [15:0]       words,          // counted at every point
  input  logic signed [8:0] point_trim,     // steps added to every data trim
  input  logic [6:0]        point_delay,
  input  logic              lane_locked,    // sequencer in LOCKED
  input  logic              pattern,        // 0: PRBS7, 1: PRBS31
  input  logic [31:0]       data_word,
  input  logic [31:0]       base_trim,      // data trims in use without the scan, data 0 in [7:0]
  input  logic [6:0]        trained_delay,
  output logic              busy,
  output logic              done,
  output logic [1:0]        error_code,
  output logic signed [8:0] trim_offset,
  output logic [6:0]        delay,
  output logic              wrong_word,     // the previous word at a point had an error
  output logic [63:0]       edges,          // steps of direction d, class c in [16*d + 8*c +: 8]
  output logic [3:0]        at_end,         // direction stopped at the end of its codes
  output logic [20:0]       errors_prev0,   // last point, by the bit decided four UI before
  output logic [20:0]       errors_prev1
);

  localparam logic [2:0] IDLE = 3'd0, ENTER = 3'd1, HOME = 3'd2, SYNC = 3'd3, MOVE = 3'd4,
                         COUNT = 3'd5, NEXT = 3'd6;

  // directions, in the order walked
  localparam logic [2:0] TRIM_HIGH = 3'd0, TRIM_LOW = 3'd1, DELAY_EARLY = 3'd2, DELAY_LATE = 3'd3,
                         WALKED = 3'd4;

  localparam logic [1:0] NO_ERROR = 2'd0, NOT_LOCKED = 2'd1, BAD_SETTING = 2'd2, LOCK_LOST = 2'd3;

  function automatic logic [31:0] extend(input logic [30:0] history, input logic order31);
    logic [62:0] bits;
    bits[30:0] = history;
    for (int k = 31; k < 63; k++)
      bits[k] = order31 ? bits[k-31] ^ bits[k-28] : bits[k-7] ^ bits[k-6];
    extend = bits[62:31];
  endfunction

  function automatic logic [5:0] ones(input logic [31:0] bits);
    ones = '0;
    for (int i = 0; i < 32; i++)
      ones = ones + 6'(bits[i]);
  endfunction

  // REACH OF THE CODES
  // The four data trims move together, so the trim reach is set by the highest and lowest of them.
  // Both are registered, which takes the search over the four trims out of the paths into the
  // scan's counters. The host holds the trims while a scan runs, so one word of delay is harmless.
  logic signed [8:0]  highest_now, lowest_now, highest, lowest, trim_k;
  logic [7:0]         reach [4];
  logic signed [9:0]  point_wide, point_top, point_bottom;
  logic               point_in_reach;

  always_comb begin
    highest_now = -9'sd128;
    lowest_now  = 9'sd127;
    for (int k = 0; k < 4; k++) begin
      trim_k = {base_trim[8*k + 7], base_trim[8*k +: 8]};
      if (trim_k > highest_now)
        highest_now = trim_k;
      if (trim_k < lowest_now)
        lowest_now = trim_k;
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      highest <= '0;
      lowest  <= '0;
    end else begin
      highest <= highest_now;
      lowest  <= lowest_now;
    end

  always_comb begin
    reach[0] = 8'(9'sd127 - highest);
    reach[1] = 8'(9'sd128 + lowest);
    reach[2] = {1'b0, trained_delay};
    reach[3] = {1'b0, 7'd127 - trained_delay};
  end

  assign point_wide     = {point_trim[8], point_trim};
  assign point_top      = 10'sd127 - {highest[8], highest};
  assign point_bottom   = -10'sd128 - {lowest[8], lowest};
  assign point_in_reach = point_wide <= point_top && point_wide >= point_bottom;

  // STATE
  logic [2:0]  state;
  logic        point;                 // single-point measurement
  logic        finishing;             // last visit to the trained point
  logic        stale;                 // reference not in step with the lane
  logic        recover;               // the last point had errors, so the CDR may have moved
  logic [2:0]  direction;
  logic [7:0]  step;
  logic [1:0]  class_done;
  logic [15:0] counter;
  logic [3:0]  clean_run;
  logic [11:0] waited;
  logic [7:0]  edge_steps [4][2];
  logic        at_point;

  assign at_point = state == MOVE || state == COUNT || state == NEXT;

  // REFERENCE
  // In SYNC the reference predicts each word from the one before, as the checker does out of
  // sync. Elsewhere it runs free, so that every wrong bit counts once. An error is classed by the
  // bit that its slicer decided four UI before, as received, because that decision sets the
  // slicer's threshold even when it was itself wrong.
  logic [30:0] reference;
  logic [3:0]  last_received;         // bits 31:28 of the previous word
  logic [31:0] expected, wrong, earlier;
  logic [5:0]  wrong_prev0, wrong_prev1;
  logic        clean;

  assign expected    = extend(reference, pattern);
  assign wrong       = expected ^ data_word;
  assign earlier     = {data_word[27:0], last_received};
  assign wrong_prev0 = ones(wrong & ~earlier);
  assign wrong_prev1 = ones(wrong & earlier);
  // an all-zero word satisfies both recurrences
  assign clean       = wrong == 32'd0 && data_word != 32'd0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reference     <= '0;
      last_received <= '0;
      wrong_word    <= 1'b0;
    end else begin
      reference     <= state == SYNC ? data_word[31:1] : expected[31:1];
      last_received <= data_word[31:28];
      wrong_word    <= at_point && wrong != 32'd0;
    end

  // CODES
  always_comb begin
    trim_offset = '0;
    delay       = trained_delay;
    if (at_point) begin
      if (point) begin
        trim_offset = point_trim;
        delay       = point_delay;
      end else
        case (direction)
          TRIM_HIGH:   trim_offset = $signed({1'b0, step});
          TRIM_LOW:    trim_offset = -$signed({1'b0, step});
          DELAY_EARLY: delay = trained_delay - step[6:0];
          DELAY_LATE:  delay = trained_delay + step[6:0];
          default: ;
        endcase
    end
  end

  // RESULTS
  always_comb
    for (int d = 0; d < 4; d++)
      for (int c = 0; c < 2; c++)
        edges[16*d + 8*c +: 8] = edge_steps[d][c];

  assign busy = state != IDLE;

  // SEQUENCE
  logic [1:0] done_next;
  logic       point_errors;

  assign point_errors = errors_prev0 != 0 || errors_prev1 != 0;

  always_comb begin
    done_next = class_done;
    if (errors_prev0 != 0)
      done_next[0] = 1'b1;
    if (errors_prev1 != 0)
      done_next[1] = 1'b1;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      point        <= 1'b0;
      finishing    <= 1'b0;
      stale        <= 1'b1;
      recover      <= 1'b0;
      direction    <= TRIM_HIGH;
      step         <= '0;
      class_done   <= '0;
      counter      <= '0;
      clean_run    <= '0;
      waited       <= '0;
      done         <= 1'b0;
      error_code   <= NO_ERROR;
      at_end       <= '0;
      errors_prev0 <= '0;
      errors_prev1 <= '0;
      for (int d = 0; d < 4; d++)
        for (int c = 0; c < 2; c++)
          edge_steps[d][c] <= '0;
    end else if (state != IDLE && !lane_locked) begin
      // a restart or a relock outside the scan ends it, and the codes fall back at once
      state      <= IDLE;
      done       <= 1'b1;
      error_code <= NOT_LOCKED;
    end else
      case (state)

        IDLE:
          if (start) begin
            done       <= 1'b0;
            error_code <= NO_ERROR;
            point      <= point_mode;
            finishing  <= 1'b0;
            stale      <= 1'b1;
            recover    <= 1'b0;
            direction  <= TRIM_HIGH;
            if (!lane_locked) begin
              done       <= 1'b1;
              error_code <= NOT_LOCKED;
            end else if (words == 16'd0 || (point_mode && !point_in_reach)) begin
              done       <= 1'b1;
              error_code <= BAD_SETTING;
            end else if (point_mode) begin
              state   <= HOME;
              counter <= '0;
            end else begin
              state  <= ENTER;
              at_end <= '0;
              for (int d = 0; d < 4; d++)
                for (int c = 0; c < 2; c++)
                  edge_steps[d][c] <= '0;
            end
          end

        // a direction with no code to step to ends at once
        ENTER:
          if (direction == WALKED) begin
            finishing <= 1'b1;
            state     <= HOME;
            counter   <= '0;
          end else if (reach[direction[1:0]] == 8'd0) begin
            at_end[direction[1:0]] <= 1'b1;
            direction              <= direction + 3'd1;
          end else begin
            step       <= 8'd1;
            class_done <= '0;
            state      <= stale ? HOME : MOVE;
            counter    <= '0;
          end

        HOME:
          if (counter == 16'(recover ? RECOVER_WORDS - 1 : SETTLE_WORDS - 1)) begin
            state     <= SYNC;
            clean_run <= '0;
            waited    <= '0;
          end else
            counter <= counter + 16'd1;

        SYNC: begin
          waited <= waited + 12'd1;
          if (clean && clean_run == 4'(SYNC_WORDS - 1)) begin
            stale   <= 1'b0;
            counter <= '0;
            if (finishing) begin
              state <= IDLE;
              done  <= 1'b1;
            end else
              state <= MOVE;
          end else if (waited == 12'(SYNC_LIMIT)) begin
            state      <= IDLE;
            done       <= 1'b1;
            error_code <= LOCK_LOST;
          end else
            clean_run <= clean ? clean_run + 4'd1 : 4'd0;
        end

        MOVE:
          if (counter == 16'(SETTLE_WORDS - 1)) begin
            state        <= COUNT;
            counter      <= '0;
            errors_prev0 <= '0;
            errors_prev1 <= '0;
          end else
            counter <= counter + 16'd1;

        COUNT: begin
          errors_prev0 <= errors_prev0 + 21'(wrong_prev0);
          errors_prev1 <= errors_prev1 + 21'(wrong_prev1);
          if (counter == words - 16'd1)
            state <= NEXT;
          else
            counter <= counter + 16'd1;
        end

        // Each class keeps the last error-free step. A direction ends once both classes have
        // seen errors or at the end of its codes.
        NEXT: begin
          stale   <= point_errors;
          recover <= point_errors;
          counter <= '0;
          if (point) begin
            finishing <= 1'b1;
            state     <= HOME;
          end else begin
            for (int c = 0; c < 2; c++)
              if (!done_next[c])
                edge_steps[direction[1:0]][c] <= step;
            class_done <= done_next;
            if (done_next == 2'b11 || step == reach[direction[1:0]]) begin
              at_end[direction[1:0]] <= done_next != 2'b11;
              direction              <= direction + 3'd1;
              state                  <= ENTER;
            end else begin
              step  <= step + 8'd1;
              state <= point_errors ? HOME : MOVE;
            end
          end
        end

        default: state <= IDLE;
      endcase

endmodule
