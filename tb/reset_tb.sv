`timescale 1ps/1ps
// Reset test: every output and register bit must be known after reset, whatever the inputs.
module reset_tb;

  logic        clk250;
  logic        ref_clk = 1'b0;
  logic        rst_n;
  logic [7:0]  dq, eq;
  logic [1:0]  mq;
  logic        bus_write;
  logic [5:0]  bus_addr;
  logic [31:0] bus_wdata;
  logic [31:0] bus_rdata;
  logic        word_clk, locked, demux_rst, mute;
  logic [31:0] word;
  logic [3:0]  band;
  logic [7:0]  fine;
  logic [2:0]  ctle1, ctle2;
  logic [6:0]  delay;
  logic [63:0] trim;
  logic [7:0]  monitor_trim;
  logic [6:0]  monitor_delay;

  rx_logic dut (
    .clk250(clk250), .ref_clk(ref_clk), .rst_n(rst_n), .dq(dq), .eq(eq), .mq(mq),
    .bus_write(bus_write), .bus_addr(bus_addr), .bus_wdata(bus_wdata), .bus_rdata(bus_rdata),
    .word_clk(word_clk), .word(word), .locked(locked), .demux_rst(demux_rst),
    .band(band), .fine(fine), .ctle1(ctle1), .ctle2(ctle2), .mute(mute), .delay(delay), .trim(trim),
    .monitor_trim(monitor_trim), .monitor_delay(monitor_delay)
  );

  always #8000 ref_clk = ~ref_clk;

  // CLK250
  // The demux divider is held by demux_rst, and its output is unknown until then.
  logic running = 1'b0;
  integer seed = 7;

  // CHECKS
  integer unknowns = 0;
  integer checked = 0;

  // demux_rst must fall on ref_clk alone, so one that is still high counts as an unknown bit
  initial begin
    clk250 = 1'bx;
    wait (rst_n === 1'b1);
    #1000000;
    checked = checked + 1;
    if (demux_rst !== 1'b0)
      unknowns = unknowns + 1;
    clk250  = 1'b0;
    running = 1'b1;
    forever #2000 clk250 = ~clk250;
  end

  // random lane bits once the divider runs
  always @(negedge clk250)
    if (running) begin
      dq = $random(seed);
      eq = $random(seed);
      mq = $random(seed);
    end

  task check_bits(input [255:0] bits, input integer width);
    integer i;
    for (i = 0; i < width; i = i + 1) begin
      checked = checked + 1;
      if (bits[i] !== 1'b0 && bits[i] !== 1'b1)
        unknowns = unknowns + 1;
    end
  endtask

  task check_outputs;
    begin
      check_bits(bus_rdata, 32);
      check_bits(word, 32);
      check_bits(trim, 64);
      check_bits({word_clk, locked, demux_rst, mute, band, fine, ctle1, ctle2, delay, monitor_trim, monitor_delay}, 44);
    end
  endtask

  // every flop of rx_logic, listed from the RTL by tb/reset_flops.py
  `include "flops.svh"

  integer address;

  // rst_n starts unknown and falls at 1 ps, before any clock edge. An asynchronous reset acts on
  // its falling edge in simulation, and a value set at time zero can come before the flops wait
  // for it, so a reset held low from time zero would leave them unknown.
  initial
    #1 rst_n = 1'b0;

  initial begin
    dq        = 8'bx;
    eq        = 8'bx;
    mq        = 2'bx;
    bus_write = 1'bx;
    bus_addr  = 6'bx;
    bus_wdata = 32'bx;

    // in reset, inputs unknown
    #200000;
    check_outputs;
    check_flops;

    // out of reset, inputs random, bus idle
    bus_write = 1'b0;
    bus_addr  = $random(seed);
    bus_wdata = $random(seed);
    #50000;
    rst_n = 1'b1;
    #5000000;
    check_outputs;
    check_flops;

    for (address = 0; address < 64; address = address + 1) begin
      @(negedge word_clk);
      bus_addr  = address;
      bus_wdata = $random(seed);
      @(negedge word_clk);
      check_bits(bus_rdata, 32);
    end

    $display("reset_unknowns = %0d", unknowns);
    $display("reset_checked_bits = %0d", checked);
    $finish;
  end

endmodule
