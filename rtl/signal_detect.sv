// Signal detect on the monitor slicer, its threshold set in turn above and below zero.
module signal_detect #(
  parameter int SETTLE_WORDS = 6,     // trim to word latency, with the trim's output register
  parameter int WINDOW_WORDS = 32     // 256 monitor decisions a side
) (
  input  logic        clk,            // word clock
  input  logic        rst_n,
  input  logic        run,            // the detect owns the monitor
  input  logic [31:0] data_word,
  input  logic [7:0]  monitor_word,
  output logic        low_side,       // threshold below zero now
  output logic        ready,          // pulse at the end of every pair of windows
  output logic        present,        // latest pair found a signal
  output logic        valid           // a pair has ended since run rose
);

  localparam int BITS = 8 * WINDOW_WORDS;

  // LIMITS
  // The model's data eyes are 140 to 190 mVppd at the data clocks, so in lock every decision clears
  // a threshold of about 40 mV and the monitor agrees with data slicer 0 on nearly every bit.
  // Without a signal, the slicers see 1.5 to 1.8 mV rms of noise, about 20 sigma inside the
  // threshold, so the monitor decides the same way on every bit while data slicer 0, trimmed within
  // a step of its 50 % point, reads ones in 5 to 95 % of its decisions. One side alone can then
  // agree on up to 95 % of the bits, but the two sides' agreements sum to one window's bits, so
  // their sum is judged. Outside lock the held ring can sample on the crossings, where half the
  // bits of random data lie near zero, and the sum falls to about three quarters of both windows.
  // The limit of five eighths lies between, 5.7 standard deviations above noise. Decisions beyond
  // the threshold (ones above it, zeros below it) number none on noise and about a quarter of the
  // pair's bits on the crossings, so one sixteenth of them is the amplitude test.
  localparam int AGREE_BITS  = BITS * 5 / 4;
  localparam int BEYOND_BITS = BITS / 8;

  typedef enum logic [1:0] {SETTLE_HIGH, COUNT_HIGH, SETTLE_LOW, COUNT_LOW} phase_t;

  function automatic logic [3:0] ones(input logic [7:0] bits);
    ones = '0;
    for (int i = 0; i < 8; i++)
      ones = ones + 4'(bits[i]);
  endfunction

  // BITS OF DATA SLICER 0
  logic [7:0] data_bits;

  always_comb
    for (int j = 0; j < 8; j++)
      data_bits[j] = data_word[4*j];

  // PAIR OF WINDOWS
  phase_t      phase;
  logic [5:0]  words;
  logic [9:0]  agree_high, agree_low, beyond;
  logic [9:0]  agree_low_next, beyond_next;

  assign low_side       = phase == SETTLE_LOW || phase == COUNT_LOW;
  assign agree_low_next = agree_low + 10'(ones(~(monitor_word ^ data_bits)));
  assign beyond_next    = beyond + 10'(ones(~monitor_word));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase      <= SETTLE_HIGH;
      words      <= '0;
      agree_high <= '0;
      agree_low  <= '0;
      beyond     <= '0;
      ready      <= 1'b0;
      present    <= 1'b0;
      valid      <= 1'b0;
    end else if (!run) begin
      phase <= SETTLE_HIGH;
      words <= '0;
      ready <= 1'b0;
      valid <= 1'b0;
    end else begin
      ready <= 1'b0;
      words <= words + 6'd1;
      case (phase)
        SETTLE_HIGH:
          if (words == 6'(SETTLE_WORDS - 1)) begin
            phase      <= COUNT_HIGH;
            words      <= '0;
            agree_high <= '0;
            beyond     <= '0;
          end

        COUNT_HIGH: begin
          agree_high <= agree_high + 10'(ones(~(monitor_word ^ data_bits)));
          beyond     <= beyond + 10'(ones(monitor_word));
          if (words == 6'(WINDOW_WORDS - 1)) begin
            phase <= SETTLE_LOW;
            words <= '0;
          end
        end

        SETTLE_LOW:
          if (words == 6'(SETTLE_WORDS - 1)) begin
            phase     <= COUNT_LOW;
            words     <= '0;
            agree_low <= '0;
          end

        default: begin
          agree_low <= agree_low_next;
          beyond    <= beyond_next;
          if (words == 6'(WINDOW_WORDS - 1)) begin
            phase   <= SETTLE_HIGH;
            words   <= '0;
            ready   <= 1'b1;
            valid   <= 1'b1;
            present <= 11'(agree_high) + 11'(agree_low_next) >= 11'(AGREE_BITS)
                       && beyond_next >= 10'(BEYOND_BITS);
          end
        end
      endcase
    end

endmodule
