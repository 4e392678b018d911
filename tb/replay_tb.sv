`timescale 1ps/1fs
// Replay of the logic bench's activity record on the routed netlist, with a dump of its window.
module replay_tb;

  // DUT
  logic        clk250 = 1'b0;
  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [7:0]  dq = '0;
  logic [7:0]  eq = '0;
  logic [1:0]  mq = '0;
  logic        bus_write = 1'b0;
  logic [5:0]  bus_addr = '0;
  logic [31:0] bus_wdata = '0;
  wire  [31:0] bus_rdata, word;
  wire         word_clk, locked, demux_rst, mute;
  wire  [3:0]  band;
  wire  [7:0]  fine;
  wire  [2:0]  ctle1, ctle2;
  wire  [6:0]  delay;
  wire  [63:0] trim;
  wire  [7:0]  monitor_trim;
  wire  [6:0]  monitor_delay;

  rx_logic dut (
    .clk250(clk250), .ref_clk(ref_clk), .rst_n(rst_n), .dq(dq), .eq(eq), .mq(mq),
    .bus_write(bus_write), .bus_addr(bus_addr), .bus_wdata(bus_wdata), .bus_rdata(bus_rdata),
    .word_clk(word_clk), .word(word), .locked(locked), .demux_rst(demux_rst),
    .band(band), .fine(fine), .ctle1(ctle1), .ctle2(ctle2), .mute(mute), .delay(delay), .trim(trim),
    .monitor_trim(monitor_trim), .monitor_delay(monitor_delay)
  );

  // REPLAY
  // The record holds the values after each change. The clocks change at their recorded time and
  // every other input 1 ps later, so that a flop never sees its data change on its own edge in the
  // zero-delay netlist.
  localparam real DATA_SKEW_PS = 1.0;

  string       record, vcd;
  logic [7:0]  kind;                   // one letter a line
  int          file, fields, checked, mismatches;
  real         at_ps, window_ps;
  logic        next_clk250, next_ref_clk, next_rst_n, next_write;
  logic [7:0]  next_dq, next_eq;
  logic [1:0]  next_mq;
  logic [5:0]  next_addr;
  logic [31:0] next_wdata, want_word;
  logic        want_locked, want_demux_rst, want_mute;
  logic [3:0]  want_band;
  logic [7:0]  want_fine;
  logic [2:0]  want_ctle1, want_ctle2;
  logic [6:0]  want_delay;
  logic [63:0] want_trim;
  logic [7:0]  want_monitor_trim;
  logic [6:0]  want_monitor_delay;

  initial begin
    if (!$value$plusargs("record=%s", record) || !$value$plusargs("vcd=%s", vcd))
      $fatal(1, "replay_tb needs +record= and +vcd=");
    file = $fopen(record, "r");
    if (file == 0)
      $fatal(1, "cannot read %s", record);
    checked = 0;
    mismatches = 0;
    window_ps = -1.0;

    while ($fscanf(file, "%s %f", kind, at_ps) == 2) begin
      if (at_ps > $realtime)
        #(at_ps - $realtime);
      case (kind)
        "i": begin
          fields = $fscanf(file, "%b %b %b %h %h %h %b %h %h", next_clk250, next_ref_clk, next_rst_n, next_dq, next_eq,
                           next_mq, next_write, next_addr, next_wdata);
          if (fields != 9)
            $fatal(1, "garbled input line at %.3f ps", at_ps);
          clk250  = next_clk250;
          ref_clk = next_ref_clk;
          rst_n     <= #(DATA_SKEW_PS) next_rst_n;
          dq        <= #(DATA_SKEW_PS) next_dq;
          eq        <= #(DATA_SKEW_PS) next_eq;
          mq        <= #(DATA_SKEW_PS) next_mq;
          bus_write <= #(DATA_SKEW_PS) next_write;
          bus_addr  <= #(DATA_SKEW_PS) next_addr;
          bus_wdata <= #(DATA_SKEW_PS) next_wdata;
        end
        "o": begin
          fields = $fscanf(file, "%h %b %b %h %h %h %h %h %h %b %h %h", want_word, want_locked, want_demux_rst,
                           want_band, want_fine, want_ctle1, want_ctle2, want_delay, want_trim, want_mute,
                           want_monitor_trim, want_monitor_delay);
          if (fields != 12)
            $fatal(1, "garbled output line at %.3f ps", at_ps);
          checked++;
          if ({word, locked, demux_rst, band, fine, ctle1, ctle2, delay, trim, mute, monitor_trim, monitor_delay}
              !== {want_word, want_locked, want_demux_rst, want_band, want_fine, want_ctle1, want_ctle2, want_delay,
                   want_trim, want_mute, want_monitor_trim, want_monitor_delay}) begin
            if (mismatches == 0)
              $display("first mismatch at %.3f ps: word %h locked %b band %h fine %h, recorded %h %b %h %h",
                       at_ps, word, locked, band, fine, want_word, want_locked, want_band, want_fine);
            mismatches++;
          end
        end
        "w": begin
          window_ps = at_ps;
          $dumpfile(vcd);
          $dumpvars(2, dut);
        end
        "e": begin
          $dumpflush;
          $display("replay window_ps=%.3f end_ps=%.3f checked=%0d mismatches=%0d locked=%b",
                   window_ps, at_ps, checked, mismatches, locked);
          $finish;
        end
        default:
          $fatal(1, "unknown record line %c at %.3f ps", kind, at_ps);
      endcase
    end
    $fatal(1, "%s ends before its window closes", record);
  end

endmodule
