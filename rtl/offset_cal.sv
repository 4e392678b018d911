// Successive approximation of the nine slicer trims against the muted front end.
module offset_cal #(
  parameter int MUTE_WORDS   = 16,    // CTLE mute settling
  parameter int SETTLE_WORDS = 5,     // trim to word latency, with the trim's output register
  parameter int VOTE_WORDS   = 4      // 8 samples a slicer a word, 32 a step
) (
  input  logic        clk,            // word clock
  input  logic        rst_n,
  input  logic        arm,            // mute now, calibrate on start
  input  logic        start,
  input  logic [31:0] data_word,
  input  logic [31:0] edge_word,
  input  logic [7:0]  monitor_word,
  output logic        mute,
  output logic [71:0] trim,           // data 0 to 3, edge 0 to 3, monitor
  output logic        finished,
  output logic        at_rail
);

  typedef enum logic [1:0] {IDLE, SETTLE, VOTE, DONE} state_t;

  state_t     state;
  logic [7:0] code [9];              // offset binary, 128 is trim 0
  logic [7:0] result [9];            // last code of the search
  logic [5:0] ones [9];
  logic [5:0] ones_at_result [9];
  logic [1:0] phase;                 // 0: search, 1: at the result, 2: one code above it
  logic [2:0] bit_index;
  logic [4:0] words;

  // SAMPLES A SLICER
  // Slicer k gives bits k and k+4 of every byte, and the monitor every bit of its own word.
  logic [3:0] word_ones [9];

  always_comb begin
    for (int s = 0; s < 8; s++) begin
      word_ones[s] = '0;
      for (int b = 0; b < 4; b++) begin
        word_ones[s] = word_ones[s] + 4'(s < 4 ? data_word[8*b + s]     : edge_word[8*b + s - 4]);
        word_ones[s] = word_ones[s] + 4'(s < 4 ? data_word[8*b + s + 4] : edge_word[8*b + s]);
      end
    end
    word_ones[8] = '0;
    for (int j = 0; j < 8; j++)
      word_ones[8] = word_ones[8] + 4'(monitor_word[j]);
  end

  // a slicer that mostly reads one has its threshold below zero, so the trial bit stays
  logic [7:0] kept [9];
  logic [6:0] ones_both [9];

  always_comb
    for (int s = 0; s < 9; s++) begin
      kept[s]      = ones[s] + 6'(word_ones[s]) >= 6'(VOTE_WORDS * 4) ? code[s] : code[s] & ~(8'd1 << bit_index);
      ones_both[s] = 7'(ones_at_result[s]) + 7'(ones[s]) + 7'(word_ones[s]);
    end

  always_comb
    for (int s = 0; s < 9; s++)
      trim[8*s +: 8] = code[s] ^ 8'h80;

  // The front end stays muted from reset or restart until the calibration ends, so the host can
  // write its CTLE codes before any data decision depends on them.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state     <= IDLE;
      mute      <= 1'b1;
      finished  <= 1'b0;
      at_rail   <= 1'b0;
      phase     <= '0;
      bit_index <= '0;
      words     <= '0;
      for (int s = 0; s < 9; s++) begin
        code[s]           <= 8'd128;
        result[s]         <= 8'd128;
        ones[s]           <= '0;
        ones_at_result[s] <= '0;
      end
    end else if (arm) begin
      state    <= IDLE;
      mute     <= 1'b1;
      finished <= 1'b0;
      at_rail  <= 1'b0;
    end else if (start) begin
      state     <= SETTLE;
      mute      <= 1'b1;
      finished  <= 1'b0;
      at_rail   <= 1'b0;
      phase     <= 2'd0;
      bit_index <= 3'd7;
      words     <= 5'(MUTE_WORDS - 1);
      for (int s = 0; s < 9; s++) begin
        code[s] <= 8'd128;
        ones[s] <= '0;
      end
    end else
      case (state)
        SETTLE:
          if (words == 0) begin
            state <= VOTE;
            words <= 5'(VOTE_WORDS - 1);
            for (int s = 0; s < 9; s++)
              ones[s] <= '0;
          end else
            words <= words - 5'd1;

        // The search ends on the last code whose threshold lies below zero, up to a step short.
        // Votes at that code and at the one above keep the code above when the two counts of
        // ones sum to more than one vote's samples, which is exactly when its threshold lies
        // nearer zero, whatever the slicer noise.
        VOTE: begin
          for (int s = 0; s < 9; s++)
            ones[s] <= ones[s] + 6'(word_ones[s]);
          if (words == 0) begin
            words <= 5'(SETTLE_WORDS - 1);
            state <= SETTLE;
            case (phase)
              2'd0: begin
                for (int s = 0; s < 9; s++) begin
                  code[s]   <= bit_index == 0 ? kept[s] : kept[s] | (8'd1 << (bit_index - 3'd1));
                  result[s] <= kept[s];
                end
                if (bit_index == 0)
                  phase <= 2'd1;
                else
                  bit_index <= bit_index - 3'd1;
              end
              2'd1: begin
                for (int s = 0; s < 9; s++) begin
                  ones_at_result[s] <= ones[s] + 6'(word_ones[s]);
                  code[s]           <= result[s] == 8'd255 ? result[s] : result[s] + 8'd1;
                end
                phase <= 2'd2;
              end
              default: begin
                for (int s = 0; s < 9; s++)
                  code[s] <= ones_both[s] > 7'(VOTE_WORDS * 8) && result[s] != 8'd255 ? result[s] + 8'd1 : result[s];
                state <= DONE;
              end
            endcase
          end else
            words <= words - 5'd1;
        end

        DONE: begin
          mute     <= 1'b0;
          finished <= 1'b1;
          for (int s = 0; s < 9; s++)
            if (code[s] == 8'd0 || code[s] == 8'd255)
              at_rail <= 1'b1;
        end

        default: ;
      endcase

endmodule
