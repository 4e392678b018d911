// Gathers four demux bytes of data and edges and the monitor's bits into words and makes the word clock.
module deserializer (
  input  logic        clk250,
  input  logic        rst_n,        // clk250 domain
  input  logic [7:0]  dq,
  input  logic [7:0]  eq,
  input  logic [1:0]  mq,
  output logic        word_clk,
  output logic [31:0] data_word,
  output logic [31:0] edge_word,
  output logic [7:0]  monitor_word  // bit j beside data_word[4j]
);

  logic [1:0]  phase;
  logic [23:0] data_shift;
  logic [23:0] edge_shift;
  logic [5:0]  monitor_shift;

  // Words change on the edge after byte 3, and word_clk rises two clk250 cycles later,
  // so the word domain samples them half a word clock away from any change.
  always_ff @(posedge clk250 or negedge rst_n)
    if (!rst_n) begin
      phase         <= 2'd0;
      data_shift    <= '0;
      edge_shift    <= '0;
      monitor_shift <= '0;
      data_word     <= '0;
      edge_word     <= '0;
      monitor_word  <= '0;
    end else begin
      phase         <= phase + 2'd1;
      data_shift    <= {dq, data_shift[23:8]};
      edge_shift    <= {eq, edge_shift[23:8]};
      monitor_shift <= {mq, monitor_shift[5:2]};
      if (phase == 2'd3) begin
        data_word    <= {dq, data_shift};
        edge_word    <= {eq, edge_shift};
        monitor_word <= {mq, monitor_shift};
      end
    end

  // The flow defines the word clock on the last delay gate, because a generated clock on the
  // register's own output crashes the clock tree builder. The two gates delay the word clock by
  // about 2.8 ns at the slow corner, which the crossing from clk250 needs for the PRBS counter
  // and takes from its 8 ns hold window. Simulation takes the wire.
`ifdef SYNTHESIS
  logic word_clk_early;

  sky130_fd_sc_hd__dlygate4sd3_1 word_clock_delay (.A(phase[1]), .X(word_clk_early));
  sky130_fd_sc_hd__dlygate4sd3_1 word_clock_gate (.A(word_clk_early), .X(word_clk));
`else
  assign word_clk = phase[1];
`endif

endmodule
