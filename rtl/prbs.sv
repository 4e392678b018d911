// PRBS7 and PRBS31 generator and self-synchronising checker, 32 bits a word, bit 0 earliest.
module prbs #(
  parameter int SYNC_WORDS = 4,       // clean self-synchronised words to take sync
  parameter int LOSS_WORDS = 4,       // bad words in a row to drop it
  parameter int BAD_BITS   = 8        // errors that make a word bad
) (
  input  logic        clk,            // word clock
  input  logic        rst_n,
  input  logic        pattern,        // 0: PRBS7, 1: PRBS31
  input  logic        loopback,       // check the generator instead of the received word
  input  logic        inject,         // flip the generator's bit 0 for one word
  input  logic        clear,          // clear the error counter
  input  logic [31:0] data_word,
  output logic        synced,
  output logic [31:0] error_count,
  output logic [6:0]  clean_words     // error-free synced words in a row, saturates at 127
);

  // b[n] = b[n-7] ^ b[n-6] or b[n-31] ^ b[n-28]. history[30] is the latest bit.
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

  // GENERATOR
  logic [30:0] generator_state;
  logic [31:0] generated;
  logic [31:0] generator_next;

  assign generator_next = extend(generator_state, pattern);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      generator_state <= '1;
      generated       <= '0;
    end else begin
      generator_state <= generator_next[31:1];
      generated       <= generator_next ^ {31'd0, inject};
    end

  // CHECKER
  // Out of sync the checker predicts each bit from the received ones. In sync it runs free, so
  // one wrong bit counts once and not once for every tap it passes through.
  logic [31:0] received;
  logic [30:0] received_history;
  logic [30:0] local_history;
  logic [31:0] predicted, expected;
  logic [5:0]  predicted_errors, word_errors;
  logic [2:0]  run_count;

  assign received         = loopback ? generated : data_word;
  assign predicted        = extend(received_history, pattern);
  assign expected         = extend(local_history, pattern);
  assign predicted_errors = ones(predicted ^ received);
  assign word_errors      = ones(expected ^ received);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      received_history <= '0;
      local_history    <= '0;
      synced           <= 1'b0;
      run_count        <= '0;
      error_count      <= '0;
      clean_words      <= '0;
    end else begin
      received_history <= received[31:1];

      if (!synced) begin
        local_history <= received[31:1];
        clean_words   <= '0;
        // an all-zero word satisfies both recurrences, so it never counts toward sync
        if (predicted_errors == 0 && received != 32'd0) begin
          if (run_count == 3'(SYNC_WORDS - 1)) begin
            synced    <= 1'b1;
            run_count <= '0;
          end else
            run_count <= run_count + 3'd1;
        end else
          run_count <= '0;
      end else begin
        local_history <= expected[31:1];
        if (word_errors != 0)
          error_count <= error_count == '1 ? error_count : error_count + 32'(word_errors);
        clean_words <= word_errors != 0 ? 7'd0 : clean_words == 7'd127 ? clean_words : clean_words + 7'd1;
        if (word_errors >= 6'(BAD_BITS)) begin
          if (run_count == 3'(LOSS_WORDS - 1)) begin
            synced    <= 1'b0;
            run_count <= '0;
          end else
            run_count <= run_count + 3'd1;
        end else
          run_count <= '0;
      end

      if (clear)
        error_count <= '0;
    end

endmodule
