// Ring frequency acquisition: band search, then a secant fine set on clk250 counts against ref_clk.
module freq_acq #(
  parameter int SLOPE_MIN = 14,      // Q4 counts a code at the 1024-cycle scale, 215 ppm
  parameter int SLOPE_MAX = 40,      // 610 ppm
  parameter int BAND_NOISE = 24,     // counts, first secant at the 1024-cycle scale
  parameter int FINE_NOISE = 12,     // counts, second secant
  parameter int START_BAND = 4       // below the target at every corner
) (
  input  logic        clk,           // word clock
  input  logic        rst_n,
  input  logic        ref_clk,
  input  logic        ref_rst_n,
  input  logic        clk250,
  input  logic        rst250_n,
  input  logic        start,
  input  logic        check,         // one 512-cycle count on the present codes
  output logic [3:0]  band,
  output logic [7:0]  fine,
  output logic        band_found,
  output logic        finished,
  output logic        at_rail,
  output logic        fold_error,
  output logic        check_done,    // pulse, last_count holds the check's count
  output logic [15:0] last_count     // latest count at the 1024-cycle scale
);

  localparam logic signed [15:0] TARGET     = 16'sd4096;
  localparam logic signed [15:0] SLOPE_LOW  = 16'(SLOPE_MIN);
  localparam logic signed [15:0] SLOPE_HIGH = 16'(SLOPE_MAX);

  // WINDOW COUNTER, ref_clk
  // Every request carries a two-bit Gray tag, and a tag that differs from the present window's
  // starts a new window, even inside one. The gate then stays low for two ref cycles, so that the
  // ring counter sees it rise again and clears. window_code is held by the word domain from its
  // request until the answer or the next request, so the ref domain may sample it directly.
  logic [1:0]  window_code;         // 0: 128, 1: 256, 2: 1024, 3: 512 ref cycles
  logic [1:0]  request_out;         // tag of the latest request
  logic [1:0]  request_meta, request_seen;
  logic [1:0]  window_tag;
  logic [1:0]  answer_tag;
  logic [1:0]  gap;
  logic        gate;
  logic [9:0]  ref_left;
  logic [1:0]  tail;
  logic        count_answer;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      request_meta <= '0;
      request_seen <= '0;
      window_tag   <= '0;
      answer_tag   <= '0;
      gap          <= '0;
      gate         <= 1'b0;
      ref_left     <= '0;
      tail         <= '0;
      count_answer <= 1'b0;
    end else begin
      request_meta <= request_out;
      request_seen <= request_meta;
      if (request_seen != window_tag) begin
        window_tag <= request_seen;
        gate       <= 1'b0;
        gap        <= 2'd2;
        tail       <= '0;
        case (window_code)
          2'd0:    ref_left <= 10'd127;
          2'd1:    ref_left <= 10'd255;
          2'd2:    ref_left <= 10'd1023;
          default: ref_left <= 10'd511;
        endcase
      end else if (gap != 0) begin
        gap <= gap - 2'd1;
        if (gap == 2'd1)
          gate <= 1'b1;
      end else if (gate) begin
        if (ref_left == 0) begin
          gate       <= 1'b0;
          tail       <= 2'd3;
          answer_tag <= window_tag;
        end else
          ref_left <= ref_left - 10'd1;
      end else if (tail != 0) begin
        tail <= tail - 2'd1;
        if (tail == 2'd1)
          count_answer <= ~count_answer;
      end
    end

  // RING COUNTER, clk250
  // The upper seven bits take the carry of the lower seven one clk250 cycle late, so that no
  // 14-bit carry chain has to settle in 4 ns at the slow corner. A carry still pending when the
  // gate falls is added after it, long before the count is read.
  logic [2:0]  gate_sync;
  logic [6:0]  ring_low, ring_high;
  logic        ring_carry;
  logic [13:0] ring_count;

  always_ff @(posedge clk250 or negedge rst250_n)
    if (!rst250_n) begin
      gate_sync  <= '0;
      ring_low   <= '0;
      ring_high  <= '0;
      ring_carry <= 1'b0;
    end else begin
      gate_sync <= {gate_sync[1:0], gate};
      if (gate_sync[1] && !gate_sync[2]) begin
        ring_low   <= 7'd1;
        ring_high  <= '0;
        ring_carry <= 1'b0;
      end else begin
        if (gate_sync[1])
          ring_low <= ring_low + 7'd1;
        ring_carry <= gate_sync[1] && ring_low == '1;
        if (ring_carry)
          ring_high <= ring_high + 7'd1;
      end
    end

  assign ring_count = {ring_high, ring_low};

  // ANSWER, word clock
  // ring_count has stopped three ref cycles before the answer toggles, and answer_tag has held
  // since the gate fell. An answer whose tag is not that of the latest request is dropped.
  logic [1:0] request_tag;
  logic [2:0] answer_sync;
  logic       count_ready;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      answer_sync <= '0;
    else
      answer_sync <= {answer_sync[1:0], count_answer};

  assign count_ready = answer_sync[2] != answer_sync[1] && answer_tag == request_tag;

  logic signed [15:0] scaled_count;
  always_comb
    case (window_code)
      2'd0:    scaled_count = $signed({2'b0, ring_count}) <<< 3;
      2'd1:    scaled_count = $signed({2'b0, ring_count}) <<< 2;
      2'd2:    scaled_count = $signed({2'b0, ring_count});
      default: scaled_count = $signed({2'b0, ring_count}) <<< 1;
    endcase

  // DIVIDER
  logic               divide_start;
  logic signed [19:0] divide_numerator;
  logic signed [19:0] divide_denominator;
  logic               divide_done;
  logic signed [19:0] quotient;

  divider #(.WIDTH(20)) step_divider (
    .clk(clk), .rst_n(rst_n), .start(divide_start),
    .numerator(divide_numerator), .denominator(divide_denominator),
    .done(divide_done), .quotient(quotient)
  );

  // BAND SEARCH LIMITS
  // A count at or below below_limit(j) leaves the band j steps up below the target, as long as
  // no band step exceeds 8 % (the steepest is 6.9 % at tt and about 7.2 % at ff). The search
  // therefore only ever counts one band above the target, and clk250 stays within one band step
  // of 250 MHz. The limits are 4096 / 1.08^j, rounded down.
  function automatic logic [15:0] below_limit(input logic [3:0] steps);
    case (steps)
      4'd1:    below_limit = 16'd3792;
      4'd2:    below_limit = 16'd3511;
      4'd3:    below_limit = 16'd3251;
      4'd4:    below_limit = 16'd3010;
      4'd5:    below_limit = 16'd2787;
      4'd6:    below_limit = 16'd2581;
      4'd7:    below_limit = 16'd2389;
      4'd8:    below_limit = 16'd2212;
      4'd9:    below_limit = 16'd2049;
      4'd10:   below_limit = 16'd1897;
      4'd11:   below_limit = 16'd1756;
      4'd12:   below_limit = 16'd1626;
      4'd13:   below_limit = 16'd1506;
      4'd14:   below_limit = 16'd1394;
      default: below_limit = 16'd1291;
    endcase
  endfunction

  function automatic logic [1:0] next_tag(input logic [1:0] tag);
    next_tag = {tag[0], ~tag[1]};
  endfunction

  // SEARCH AND FINE SET
  typedef enum logic [3:0] {
    IDLE, BAND_COUNT, BAND_NEXT, BAND_PICK, STEP, STEP_WAIT, FINE_COUNT, SLOPE_WAIT, DONE, FOLDED, CHECK
  } state_t;

  state_t             state;
  logic [3:0]         low_band, high_band;
  logic               have_low, have_high;
  logic signed [15:0] low_count, high_count;
  logic signed [15:0] previous_count, current_count;
  logic [7:0]         previous_fine;
  logic signed [15:0] slope;         // Q4 counts a code, 1024-cycle scale
  logic [1:0]         pass;          // 0: after band search, 1: after 256, 2: after 1024, 3: rail

  logic [3:0]         jump;
  logic [4:0]         band_up;
  logic [3:0]         band_next;
  logic               bracketed, pick_high;
  logic signed [15:0] low_estimate, high_estimate, band_delta;
  logic signed [15:0] count_step;
  logic signed [9:0]  fine_step;
  logic signed [19:0] next_fine;
  logic signed [15:0] slope_clamped;
  logic signed [15:0] slope_used;
  logic signed [15:0] noise;

  // Up from the highest band below the target by the steps that its count allows, and down from
  // the lowest band above it once one is known.
  always_comb begin
    jump = 4'd1;
    for (int j = 2; j < 16; j++)
      if (low_count <= $signed(below_limit(4'(j))))
        jump = 4'(j);
  end

  assign band_up   = {1'b0, low_band} + {1'b0, jump};
  assign band_next = !have_high ? (band_up > 5'd15 ? 4'd15 : band_up[3:0])
                   : have_low && band_up < {1'b0, high_band} ? band_up[3:0] : high_band - 4'd1;
  assign bracketed = (have_low && have_high && high_band == low_band + 4'd1)
                   || (have_low && !have_high && low_band == 4'd15)
                   || (have_high && !have_low && high_band == 4'd0);

  assign low_estimate  = have_low ? low_count : high_count - (high_count >>> 4);
  assign high_estimate = have_high ? high_count : low_count + (low_count >>> 4);
  assign band_delta    = high_estimate - low_estimate;
  assign pick_high     = have_high && (!have_low || high_count - TARGET < TARGET - low_count);
  assign count_step    = current_count - previous_count;
  assign fine_step     = $signed({2'b0, fine}) - $signed({2'b0, previous_fine});
  assign next_fine     = $signed({12'b0, fine}) + quotient;
  assign slope_clamped = quotient < 20'(SLOPE_LOW) ? SLOPE_LOW : quotient > 20'(SLOPE_HIGH) ? SLOPE_HIGH : quotient[15:0];
  assign slope_used    = slope < SLOPE_LOW ? SLOPE_LOW : slope > SLOPE_HIGH ? SLOPE_HIGH : slope;
  assign noise         = pass == 2'd1 ? 16'(BAND_NOISE) : 16'(FINE_NOISE);

  // The request leaves a word clock after the codes change, when they reach the lane through
  // their output registers.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      request_out <= '0;
    else
      request_out <= request_tag;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state              <= IDLE;
      band               <= 4'(START_BAND);
      fine               <= 8'd128;
      band_found         <= 1'b0;
      finished           <= 1'b0;
      at_rail            <= 1'b0;
      fold_error         <= 1'b0;
      check_done         <= 1'b0;
      last_count         <= '0;
      window_code        <= 2'd0;
      request_tag        <= '0;
      low_band           <= '0;
      high_band          <= '0;
      have_low           <= 1'b0;
      have_high          <= 1'b0;
      low_count          <= '0;
      high_count         <= '0;
      previous_count     <= '0;
      current_count      <= '0;
      previous_fine      <= 8'd128;
      slope              <= 16'sd24;
      pass               <= '0;
      divide_start       <= 1'b0;
      divide_numerator   <= '0;
      divide_denominator <= 20'sd1;
    end else begin
      divide_start <= 1'b0;
      check_done   <= 1'b0;

      // A start wins over a check in flight, and its new tag drops the check's answer.
      if (start) begin
        state       <= BAND_COUNT;
        band        <= 4'(START_BAND);
        fine        <= 8'd128;
        band_found  <= 1'b0;
        finished    <= 1'b0;
        at_rail     <= 1'b0;
        fold_error  <= 1'b0;
        have_low    <= 1'b0;
        have_high   <= 1'b0;
        window_code <= 2'd0;
        request_tag <= next_tag(request_tag);
      end else if (check) begin
        // Half the fine set's last window, so that a relock after a short gap waits 8 us for it and not 16.
        state       <= CHECK;
        window_code <= 2'd3;
        request_tag <= next_tag(request_tag);
      end else
        case (state)

          // bands at the middle fine code, from below the target
          BAND_COUNT:
            if (count_ready) begin
              last_count <= scaled_count;
              if (scaled_count <= TARGET) begin
                low_band  <= band;
                low_count <= scaled_count;
                have_low  <= 1'b1;
              end else begin
                high_band  <= band;
                high_count <= scaled_count;
                have_high  <= 1'b1;
              end
              state <= BAND_NEXT;
            end

          BAND_NEXT:
            if (bracketed)
              state <= BAND_PICK;
            else begin
              band        <= band_next;
              request_tag <= next_tag(request_tag);
              state       <= BAND_COUNT;
            end

          // keep the bracketing band whose middle code is nearer the target
          BAND_PICK: begin
            band          <= pick_high ? high_band : low_band;
            current_count <= pick_high ? high_estimate : low_estimate;
            slope         <= (band_delta * 3) >>> 5;
            band_found    <= 1'b1;
            pass          <= 2'd0;
            state         <= STEP;
          end

          // next fine code from the latest count
          STEP: begin
            divide_numerator   <= 20'(TARGET - current_count) <<< 4;
            divide_denominator <= 20'(slope_used);
            divide_start       <= 1'b1;
            state              <= STEP_WAIT;
          end

          STEP_WAIT:
            if (divide_done) begin
              previous_fine  <= fine;
              previous_count <= current_count;
              fine           <= next_fine < 0 ? 8'd0 : next_fine > 255 ? 8'd255 : next_fine[7:0];
              at_rail        <= next_fine < 0 || next_fine > 255;
              if (pass == 2'd2 && next_fine >= 0 && next_fine <= 255)
                // last step from the 1024-cycle count, no confirming count
                state <= DONE;
              else begin
                window_code <= pass == 2'd0 ? 2'd1 : 2'd2;
                request_tag <= next_tag(request_tag);
                state       <= FINE_COUNT;
                if (pass != 2'd3)
                  pass <= pass + 2'd1;
              end
            end

          FINE_COUNT:
            if (count_ready) begin
              last_count    <= scaled_count;
              current_count <= scaled_count;
              state         <= SLOPE_WAIT;
              // secant over the last two codes when they are far enough apart to beat the count noise
              if ((fine_step >= 4 || fine_step <= -4) && !(pass == 2'd1 && fine_step < 8 && fine_step > -8)) begin
                divide_numerator   <= 20'(scaled_count - current_count) <<< 4;
                divide_denominator <= 20'(fine_step);
                divide_start       <= 1'b1;
              end
            end

          SLOPE_WAIT:
            if ((fine_step > 0 && count_step < -noise) || (fine_step < 0 && count_step > noise)) begin
              fold_error <= 1'b1;
              state      <= FOLDED;
            end else if ((fine_step < 4 && fine_step > -4) || (pass == 2'd1 && fine_step < 8 && fine_step > -8)) begin
              if (at_rail)
                pass <= 2'd2;
              state <= STEP;
            end else if (divide_done) begin
              slope <= slope_clamped;
              if (at_rail)
                pass <= 2'd2;
              state <= STEP;
            end

          DONE:
            finished <= 1'b1;

          // A check also ends a search in progress, which only a new start takes up again.
          CHECK:
            if (count_ready) begin
              last_count <= scaled_count;
              check_done <= 1'b1;
              state      <= IDLE;
            end

          default: ;
        endcase
    end

endmodule
