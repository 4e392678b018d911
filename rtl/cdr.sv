// Bang-bang phase detector and second-order loop on the ring's fine code.
module cdr #(
  parameter int ACQUIRE_KP    = 4,    // codes, about 0.04 UI a word
  parameter int ACQUIRE_KI    = 16,   // 1/256 codes a word
  parameter int TRACK_KP      = 1,
  parameter int TRACK_KI      = 4,
  parameter int BALANCE_WORDS = 64,   // acquisition balance window
  parameter int LOCK_WORDS    = 128   // lock-detect window
) (
  input  logic        clk,            // word clock
  input  logic        rst_n,
  input  logic [31:0] data_word,
  input  logic [31:0] edge_word,
  input  logic        load,           // take initial_fine into the integrator
  input  logic [7:0]  initial_fine,
  input  logic        run,
  input  logic        track,          // tracking gear
  output logic [7:0]  fine,
  output logic [7:0]  level,          // integer part of the integrator
  output logic        balanced,       // latest balance window had votes both ways
  output logic        balance_ready,  // pulse at the end of a balance window
  output logic        lock_ok,        // latest lock window: transitions, balanced votes, edges aligned
  output logic        lock_ready,     // pulse at the end of a lock window
  output logic        misaligned      // latest lock window: edge bits disagree with steady data
);

  // PHASE DETECTOR
  // Pair k is edge bit k between data bits k and k+1, and pair 31 closes on the next word's bit 0,
  // so the pairs run one bit behind and pair 0 here is the previous word's pair 31.
  logic        last_data;
  logic        last_edge;
  logic [31:0] bit_before, edge_bit, bit_after;
  logic [31:0] early_pairs, late_pairs, steady_pairs, odd_pairs;
  logic [5:0]  early_count, late_count, steady_count, odd_count;

  assign bit_before   = {data_word[30:0], last_data};
  assign edge_bit = {edge_word[30:0], last_edge};
  assign bit_after    = data_word;

  // An edge sample equal to the bit before the transition came early.
  assign early_pairs  = (bit_before ^ bit_after) & ~(edge_bit ^ bit_before);
  assign late_pairs   = (bit_before ^ bit_after) & ~(edge_bit ^ bit_after);
  assign steady_pairs = ~(bit_before ^ bit_after);
  assign odd_pairs    = steady_pairs & (edge_bit ^ bit_before);

  function automatic logic [5:0] ones(input logic [31:0] bits);
    ones = '0;
    for (int i = 0; i < 32; i++)
      ones = ones + 6'(bits[i]);
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      last_data    <= 1'b0;
      last_edge    <= 1'b0;
      early_count  <= '0;
      late_count   <= '0;
      steady_count <= '0;
      odd_count    <= '0;
    end else begin
      last_data    <= data_word[31];
      last_edge    <= edge_word[31];
      early_count  <= ones(early_pairs);
      late_count   <= ones(late_pairs);
      steady_count <= ones(steady_pairs);
      odd_count    <= ones(odd_pairs);
    end

  // LOOP FILTER
  // Late votes raise the fine code. The integrator holds 8 integer and 8 fraction bits, and a
  // first-order sigma-delta adds its fraction to the code as a carry, so that the code's average
  // follows the integrator. With the fraction dropped, the integrator stuck at a code boundary
  // while the ring drifted and then ran through the code with up to 33 net votes in a window.
  logic signed [1:0]  vote;
  logic [15:0]        integrator;
  logic signed [17:0] integrator_next;
  logic signed [10:0] fine_next;
  logic [7:0]         dither;
  logic [8:0]         dither_next;
  logic [3:0]         kp;
  logic [4:0]         ki;

  assign vote = late_count > early_count ? 2'sd1 : early_count > late_count ? -2'sd1 : 2'sd0;
  assign kp   = track ? 4'(TRACK_KP) : 4'(ACQUIRE_KP);
  assign ki   = track ? 5'(TRACK_KI) : 5'(ACQUIRE_KI);

  assign integrator_next = $signed({2'b0, integrator}) + vote * $signed({13'b0, ki});
  assign dither_next     = {1'b0, dither} + {1'b0, integrator[7:0]};
  assign fine_next       = $signed({3'b0, integrator[15:8]}) + $signed({10'b0, dither_next[8]}) + vote * $signed({7'b0, kp});
  assign level           = integrator[15:8];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      integrator <= {8'd128, 8'd0};
      dither     <= '0;
      fine       <= 8'd128;
    end else if (load) begin
      integrator <= {initial_fine, 8'd128};
      fine       <= initial_fine;
    end else if (run) begin
      integrator <= integrator_next < 0 ? 16'd0 : integrator_next > 18'sh0ffff ? 16'hffff : integrator_next[15:0];
      dither     <= dither_next[7:0];
      fine       <= fine_next < 0 ? 8'd0 : fine_next > 255 ? 8'd255 : fine_next[7:0];
    end

  // BALANCE AND LOCK WINDOWS
  localparam logic signed [15:0] BALANCE_LIMIT = 16'(BALANCE_WORDS / 4);
  localparam logic signed [15:0] LOCK_LIMIT    = 16'(LOCK_WORDS / 4);

  logic [7:0]         balance_words;
  logic signed [15:0] balance_sum;
  logic [7:0]         balance_votes;
  logic [7:0]         lock_words;
  logic signed [15:0] lock_sum;
  logic [15:0]        transitions;
  logic [15:0]        steady_total;
  logic [15:0]        odd_total;

  logic signed [15:0] vote_wide, balance_next, lock_next;
  logic [7:0]         votes_next;
  logic [15:0]        transitions_next, steady_next, odd_next;
  logic               odd_next_high, odd_next_noisy;

  assign vote_wide        = 16'(vote);
  assign balance_next     = balance_sum + vote_wide;
  assign votes_next       = balance_votes + 8'(vote != 0);
  assign lock_next        = lock_sum + vote_wide;
  assign transitions_next = transitions + 16'(early_count) + 16'(late_count);
  assign steady_next      = steady_total + 16'(steady_count);
  assign odd_next         = odd_total + 16'(odd_count);

  // A lock window also needs fewer than one steady pair in 16 with an odd edge. In lock on the
  // model at most 1 in 2000 has one, while slicers deciding on noise alone at their calibrated
  // trims give 15 % or more, and their votes balance and their transitions fill the window.
  assign odd_next_high    = {odd_next, 2'b00} > {2'b00, steady_next};
  assign odd_next_noisy   = {odd_next, 4'b0000} > {4'b0000, steady_next};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      balance_words <= '0;
      balance_sum   <= '0;
      balance_votes <= '0;
      balanced      <= 1'b0;
      balance_ready <= 1'b0;
      lock_words    <= '0;
      lock_sum      <= '0;
      transitions   <= '0;
      steady_total  <= '0;
      odd_total     <= '0;
      lock_ok       <= 1'b0;
      lock_ready    <= 1'b0;
      misaligned    <= 1'b0;
    end else begin
      balance_ready <= 1'b0;
      lock_ready    <= 1'b0;

      if (balance_words == 8'(BALANCE_WORDS - 1)) begin
        balance_words <= '0;
        balance_sum   <= '0;
        balance_votes <= '0;
        balanced      <= balance_next <= BALANCE_LIMIT && balance_next >= -BALANCE_LIMIT
                         && votes_next >= 8'(BALANCE_WORDS / 2);
        balance_ready <= 1'b1;
      end else begin
        balance_words <= balance_words + 8'd1;
        balance_sum   <= balance_next;
        balance_votes <= votes_next;
      end

      if (lock_words == 8'(LOCK_WORDS - 1)) begin
        lock_words   <= '0;
        lock_sum     <= '0;
        transitions  <= '0;
        steady_total <= '0;
        odd_total    <= '0;
        misaligned   <= odd_next_high;
        lock_ok      <= transitions_next >= 16'(LOCK_WORDS * 2) && lock_next <= LOCK_LIMIT
                        && lock_next >= -LOCK_LIMIT && !odd_next_noisy;
        lock_ready   <= 1'b1;
      end else begin
        lock_words   <= lock_words + 8'd1;
        lock_sum     <= lock_next;
        transitions  <= transitions_next;
        steady_total <= steady_next;
        odd_total    <= odd_next;
      end
    end

endmodule
