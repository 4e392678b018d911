// Eye-margin scan on the monitor slicer's trim and delay, against data slicer 0's decisions.
module margin_scan #(
  parameter int SETTLE_WORDS = 8      // after a code change, before counting
) (
  input  logic              clk,            // word clock
  input  logic              rst_n,
  input  logic              start,
  input  logic              point_mode,
  input  logic [15:0]       words,          // counted at every point
  input  logic signed [8:0] point_trim,     // steps added to the monitor's trim
  input  logic [6:0]        point_delay,    // monitor delay code
  input  logic              lane_locked,    // sequencer in LOCKED
  input  logic [31:0]       data_word,
  input  logic [7:0]        monitor_word,
  input  logic [7:0]        base_trim,      // monitor trim in use without the scan
  input  logic [6:0]        data_delay,
  input  logic              detect_ready,
  input  logic              detect_present,
  output logic              busy,
  output logic              done,
  output logic [1:0]        error_code,
  output logic              at_point,       // the scan holds the monitor's codes
  output logic              checking,       // a signal-detect point between scan points
  output logic signed [8:0] trim_offset,
  output logic [6:0]        delay,
  output logic [63:0]       edges,          // steps of direction d, class c in [16*d + 8*c +: 8]
  output logic [3:0]        at_end,         // direction stopped at the end of its codes
  output logic [20:0]       errors_prev0,   // last point, by the monitor's decision four UI before
  output logic [20:0]       errors_prev1
);

  localparam logic [2:0] IDLE = 3'd0, CHECK = 3'd1, ENTER = 3'd2, MOVE = 3'd3, COUNT = 3'd4, NEXT = 3'd5;

  // directions, in the order walked
  localparam logic [2:0] TRIM_HIGH = 3'd0, TRIM_LOW = 3'd1, DELAY_EARLY = 3'd2, DELAY_LATE = 3'd3,
                         WALKED = 3'd4;

  localparam logic [1:0] NO_ERROR = 2'd0, NOT_LOCKED = 2'd1, BAD_SETTING = 2'd2, SIGNAL_LOST = 2'd3;

  function automatic logic [3:0] ones(input logic [7:0] bits);
    ones = '0;
    for (int i = 0; i < 8; i++)
      ones = ones + 4'(bits[i]);
  endfunction

  // REACH OF THE CODES
  logic signed [8:0] base;
  logic [7:0]        reach [4];
  logic signed [9:0] point_wide, point_top, point_bottom;
  logic              point_in_reach;

  assign base = {base_trim[7], base_trim};

  always_comb begin
    reach[0] = 8'(9'sd127 - base);
    reach[1] = 8'(9'sd128 + base);
    reach[2] = {1'b0, data_delay};
    reach[3] = {1'b0, 7'd127 - data_delay};
  end

  assign point_wide     = {point_trim[8], point_trim};
  assign point_top      = 10'sd127 - {base[8], base};
  assign point_bottom   = -10'sd128 - {base[8], base};
  assign point_in_reach = point_wide <= point_top && point_wide >= point_bottom;

  // STATE
  logic [2:0]  state;
  logic        point;                 // single-point measurement
  logic        finishing;             // the check after the last point
  logic [2:0]  direction;
  logic [7:0]  step;
  logic [1:0]  class_done;
  logic [15:0] counter;
  logic [7:0]  edge_steps [4][2];

  assign at_point = state == MOVE || state == COUNT || state == NEXT;
  assign checking = state == CHECK;

  // COMPARISON
  // Monitor bit j and data bit 4j are the same transmitted bit. An error is classed by the
  // monitor's own decision four UI before, as decided, because that decision sets the monitor's
  // threshold even when it was itself wrong.
  logic [7:0] data_bits, wrong, earlier;
  logic       last_monitor;
  logic [3:0] wrong_prev0, wrong_prev1;

  always_comb
    for (int j = 0; j < 8; j++)
      data_bits[j] = data_word[4*j];

  assign wrong       = monitor_word ^ data_bits;
  assign earlier     = {monitor_word[6:0], last_monitor};
  assign wrong_prev0 = ones(wrong & ~earlier);
  assign wrong_prev1 = ones(wrong & earlier);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      last_monitor <= 1'b0;
    else
      last_monitor <= monitor_word[7];

  // CODES
  always_comb begin
    trim_offset = '0;
    delay       = data_delay;
    if (at_point) begin
      if (point) begin
        trim_offset = point_trim;
        delay       = point_delay;
      end else
        case (direction)
          TRIM_HIGH:   trim_offset = $signed({1'b0, step});
          TRIM_LOW:    trim_offset = -$signed({1'b0, step});
          DELAY_EARLY: delay = data_delay - step[6:0];
          DELAY_LATE:  delay = data_delay + step[6:0];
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
      direction    <= TRIM_HIGH;
      step         <= '0;
      class_done   <= '0;
      counter      <= '0;
      done         <= 1'b0;
      error_code   <= NO_ERROR;
      at_end       <= '0;
      errors_prev0 <= '0;
      errors_prev1 <= '0;
      for (int d = 0; d < 4; d++)
        for (int c = 0; c < 2; c++)
          edge_steps[d][c] <= '0;
    end else if (state != IDLE && !lane_locked) begin
      // a restart, a loss or a retrain ends it, and the monitor returns to the detect at once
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
            direction  <= TRIM_HIGH;
            step       <= '0;
            if (!lane_locked) begin
              done       <= 1'b1;
              error_code <= NOT_LOCKED;
            end else if (words == 16'd0 || (point_mode && !point_in_reach)) begin
              done       <= 1'b1;
              error_code <= BAD_SETTING;
            end else begin
              state <= CHECK;
              if (!point_mode) begin
                at_end <= '0;
                for (int d = 0; d < 4; d++)
                  for (int c = 0; c < 2; c++)
                    edge_steps[d][c] <= '0;
              end
            end
          end

        // A signal-detect pair at the data delay code comes before every point and after the
        // last one. One that fails ends the scan.
        CHECK:
          if (detect_ready && !detect_present) begin
            state      <= IDLE;
            done       <= 1'b1;
            error_code <= SIGNAL_LOST;
          end else if (detect_ready) begin
            counter <= '0;
            if (finishing) begin
              state <= IDLE;
              done  <= 1'b1;
            end else if (point)
              state <= MOVE;
            else
              state <= ENTER;
          end

        // a direction with no code to step to ends at once
        ENTER:
          if (direction == WALKED) begin
            finishing <= 1'b1;
            state     <= CHECK;
          end else if (reach[direction[1:0]] == 8'd0) begin
            at_end[direction[1:0]] <= 1'b1;
            direction              <= direction + 3'd1;
          end else begin
            // a new direction starts at step 1
            if (step == 8'd0) begin
              step       <= 8'd1;
              class_done <= '0;
            end
            state   <= MOVE;
            counter <= '0;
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
          counter <= '0;
          state   <= CHECK;
          if (point)
            finishing <= 1'b1;
          else begin
            for (int c = 0; c < 2; c++)
              if (!done_next[c])
                edge_steps[direction[1:0]][c] <= step;
            class_done <= done_next;
            if (done_next == 2'b11 || step == reach[direction[1:0]]) begin
              at_end[direction[1:0]] <= done_next != 2'b11;
              direction              <= direction + 3'd1;
              step                   <= '0;
            end else
              step <= step + 8'd1;
          end
        end

        default: state <= IDLE;
      endcase

endmodule
