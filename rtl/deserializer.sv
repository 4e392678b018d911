// Gathers four demux bytes of data and edges into 32-bit words and makes the word clock.
module deserializer (
  input  logic        clk250,
  input  logic        rst_n,        // clk250 domain
  input  logic [7:0]  dq,
  input  logic [7:0]  eq,
  output logic        word_clk,
  output logic [31:0] data_word,
  output logic [31:0] edge_word
);

  logic [1:0]  phase;
  logic [23:0] data_shift;
  logic [23:0] edge_shift;

  // Words change on the edge after byte 3, and word_clk rises two clk250 cycles later,
  // so the word domain samples them half a word clock away from any change.
  always_ff @(posedge clk250 or negedge rst_n)
    if (!rst_n) begin
      phase      <= 2'd0;
      data_shift <= '0;
      edge_shift <= '0;
      data_word  <= '0;
      edge_word  <= '0;
    end else begin
      phase      <= phase + 2'd1;
      data_shift <= {dq, data_shift[23:8]};
      edge_shift <= {eq, edge_shift[23:8]};
      if (phase == 2'd3) begin
        data_word <= {dq, data_shift};
        edge_word <= {eq, edge_shift};
      end
    end

  assign word_clk = phase[1];

endmodule
