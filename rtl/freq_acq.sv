// Ring frequency acquisition: band search, then a secant fine set on clk250 counts against ref_clk.
module freq_acq #(
  parameter int SLOPE_MIN = 14,      // Q4 counts a code at the 1024-cycle scale, 215 ppm
  parameter int SLOPE_MAX = 40,      // 610 ppm
  parameter int BAND_NOISE = 24,     // counts, first secant at the 1024-cycle scale
  parameter int FINE_NOISE = 12      // counts, second secant
) (
  input  logic        clk,           // word clock
  input  logic        rst_n,
  input  logic        ref_clk,
  input  logic        ref_rst_n,
  input  logic        clk250,
  input  logic        rst250_n,
  input  logic        start,
  output logic [3:0]  band,
  output logic [7:0]  fine,
  output logic        band_found,
  output logic        finished,
  output logic        at_rail,
  output logic        fold_error,
  output logic [15:0] last_count     // latest count at the 1024-cycle scale
);

  localparam logic signed [15:0] TARGET     = 16'sd4096;
  localparam logic signed [15:0] SLOPE_LOW  = 16'(SLOPE_MIN);
  localparam logic signed [15:0] SLOPE_HIGH = 16'(SLOPE_MAX);

  // WINDOW COUNTER, ref_clk
  // window_code is held by the word domain from before the request until the answer,
  // so the ref domain may sample it directly.
  logic [1:0]  window_code;         // 0: 128, 1: 256, 2: 1024 ref cycles
  logic        count_request;
  logic [2:0]  request_sync;
  logic        gate;
  logic [9:0]  ref_left;
  logic [1:0]  tail;
  logic        count_answer;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      request_sync <= '0;
      gate         <= 1'b0;
      ref_left     <= '0;
      tail         <= '0;
      count_answer <= 1'b0;
    end else begin
      request_sync <= {request_sync[1:0], count_request};
      if (request_sync[2] != request_sync[1]) begin
        gate     <= 1'b1;
        ref_left <= window_code == 2'd0 ? 10'd127 : window_code == 2'd1 ? 10'd255 : 10'd1023;
      end else if (gate) begin
        if (ref_left == 0) begin
          gate <= 1'b0;
          tail <= 2'd3;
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
  // ring_count has stopped three ref cycles before the answer toggles.
  logic [2:0] answer_sync;
  logic       count_ready;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      answer_sync <= '0;
    else
      answer_sync <= {answer_sync[1:0], count_answer};

  assign count_ready = answer_sync[2] != answer_sync[1];

  logic signed [15:0] scaled_count;
  always_comb
    case (window_code)
      2'd0:    scaled_count = $signed({2'b0, ring_count}) <<< 3;
      2'd1:    scaled_count = $signed({2'b0, ring_count}) <<< 2;
      default: scaled_count = $signed({2'b0, ring_count});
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

  // SEARCH AND FINE SET
  typedef enum logic [3:0] {
    IDLE, BAND_COUNT, BAND_PICK, STEP, STEP_WAIT, FINE_COUNT, SLOPE_WAIT, DONE, FOLDED
  } state_t;

  state_t             state;
  logic [1:0]         bit_index;
  logic [3:0]         search_code;
  logic               have_low, have_high;
  logic signed [15:0] low_count, high_count;
  logic signed [15:0] previous_count, current_count;
  logic [7:0]         previous_fine;
  logic signed [15:0] slope;         // Q4 counts a code, 1024-cycle scale
  logic [1:0]         pass;          // 0: after band search, 1: after 256, 2: after 1024, 3: rail

  logic signed [15:0] low_estimate, high_estimate, band_delta;
  logic signed [15:0] count_step;
  logic signed [9:0]  fine_step;
  logic signed [19:0] next_fine;
  logic signed [15:0] slope_clamped;
  logic signed [15:0] slope_used;
  logic signed [15:0] noise;

  assign low_estimate  = have_low ? low_count : high_count - (high_count >>> 4);
  assign high_estimate = have_high ? high_count : low_count + (low_count >>> 4);
  assign band_delta    = high_estimate - low_estimate;
  assign count_step    = current_count - previous_count;
  assign fine_step     = $signed({2'b0, fine}) - $signed({2'b0, previous_fine});
  assign next_fine     = $signed({12'b0, fine}) + quotient;
  assign slope_clamped = quotient < 20'(SLOPE_LOW) ? SLOPE_LOW : quotient > 20'(SLOPE_HIGH) ? SLOPE_HIGH : quotient[15:0];
  assign slope_used    = slope < SLOPE_LOW ? SLOPE_LOW : slope > SLOPE_HIGH ? SLOPE_HIGH : slope;
  assign noise         = pass == 2'd1 ? 16'(BAND_NOISE) : 16'(FINE_NOISE);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state              <= IDLE;
      band               <= 4'd8;
      fine               <= 8'd128;
      band_found         <= 1'b0;
      finished           <= 1'b0;
      at_rail            <= 1'b0;
      fold_error         <= 1'b0;
      last_count         <= '0;
      window_code        <= 2'd0;
      count_request      <= 1'b0;
      bit_index          <= '0;
      search_code        <= '0;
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

      if (start) begin
        state         <= BAND_COUNT;
        band          <= 4'd8;
        fine          <= 8'd128;
        band_found    <= 1'b0;
        finished      <= 1'b0;
        at_rail       <= 1'b0;
        fold_error    <= 1'b0;
        bit_index     <= 2'd3;
        search_code   <= 4'd0;
        have_low      <= 1'b0;
        have_high     <= 1'b0;
        window_code   <= 2'd0;
        count_request <= ~count_request;
      end else
        case (state)

          // binary search at the middle fine code
          BAND_COUNT:
            if (count_ready) begin
              last_count <= scaled_count;
              if (scaled_count <= TARGET) begin
                search_code <= band;
                low_count   <= scaled_count;
                have_low    <= 1'b1;
              end else begin
                high_count  <= scaled_count;
                have_high   <= 1'b1;
              end
              if (bit_index == 0)
                state <= BAND_PICK;
              else begin
                band          <= (scaled_count <= TARGET ? band : search_code) | (4'd1 << (bit_index - 2'd1));
                bit_index     <= bit_index - 2'd1;
                count_request <= ~count_request;
              end
            end

          // keep the bracketing band whose middle code is nearer the target
          BAND_PICK: begin
            if (search_code != 4'd15 && high_estimate - TARGET < TARGET - low_estimate) begin
              band          <= search_code + 4'd1;
              current_count <= high_estimate;
            end else begin
              band          <= search_code;
              current_count <= low_estimate;
            end
            slope      <= (band_delta * 3) >>> 5;
            band_found <= 1'b1;
            pass       <= 2'd0;
            state      <= STEP;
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
                window_code   <= pass == 2'd0 ? 2'd1 : 2'd2;
                count_request <= ~count_request;
                state         <= FINE_COUNT;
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

          default: ;
        endcase
    end

endmodule
