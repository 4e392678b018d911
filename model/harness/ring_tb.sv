module ring_tb;
  timeunit 1fs;
  timeprecision 1fs;

  logic [3:0] band = '0;
  logic [7:0] fine = '0;
  logic [6:0] delay = 7'd64;
  logic [6:0] monitor_delay = 7'd64;
  real        delay_s, middle_delay_s, monitor_delay_s, ui_s;
  logic [3:0] data_clock, edge_clock;
  logic       monitor_clock;
  longint     data_cycle, edge_cycle, monitor_cycle;

  delay_model delay_cell (.code(delay), .delay_s(delay_s), .middle_delay_s(middle_delay_s));
  delay_model monitor_delay_cell (.code(monitor_delay), .delay_s(monitor_delay_s), .middle_delay_s());

  ring_model ring (
    .band(band), .fine(fine), .delay_s(delay_s), .middle_delay_s(middle_delay_s),
    .monitor_delay_s(monitor_delay_s),
    .data_clock(data_clock), .edge_clock(edge_clock), .monitor_clock(monitor_clock),
    .data_cycle(data_cycle), .edge_cycle(edge_cycle), .monitor_cycle(monitor_cycle),
    .ui_s(ui_s)
  );

  // SETTINGS
  int cycles = 2000;
  int skip = 10;
  int value;
  int step_cycle = -1;                  // +step_cycle and +step_fine move the fine code at that edge
  int step_fine;

  initial begin
    if ($value$plusargs("band=%d", value)) band = 4'(value);
    if ($value$plusargs("fine=%d", value)) fine = 8'(value);
    if ($value$plusargs("delay=%d", value)) delay = 7'(value);
    if ($value$plusargs("monitor_delay=%d", value)) monitor_delay = 7'(value);
    void'($value$plusargs("cycles=%d", cycles));
    if (cycles < 1)
      $fatal(1, "+cycles must be 1 or more");
    if ($value$plusargs("step_cycle=%d", step_cycle) != $value$plusargs("step_fine=%d", step_fine))
      $fatal(1, "+step_cycle and +step_fine go together");
  end

  // +drift=least or +drift=greatest holds the ring at that end of ring_drift_ppm
  string drift_end = "";

  initial
    if ($value$plusargs("drift=%s", drift_end)) begin
      if (drift_end != "least" && drift_end != "greatest")
        $fatal(1, "+drift takes least or greatest, not %s", drift_end);
      #1 ring.hold_drift(ring.drift_end(drift_end == "greatest"));
    end

  // PERIOD AND CLOCK PLACEMENT
  // Each clock is timed against the last rising edge of data clock 0, in ring UIs within +-2.
  int  seen = 0;
  real first_s, latest_s;
  real offset_ui [9];

  function automatic real wrapped(real at_ui);
    return at_ui - 4.0 * $floor((at_ui + 2.0) / 4.0);
  endfunction

  always @(posedge data_clock[0]) begin
    latest_s = $realtime * 1e-15;
    if (seen == step_cycle) fine = 8'(step_fine);
    if (seen == skip) first_s = latest_s;
    if (seen == skip + cycles) begin
      $display("last_edge_s = %.15e", latest_s);
      $display("period_s = %.12e", (latest_s - first_s) / cycles);
      $display("frequency_hz = %.9e", cycles / (latest_s - first_s));
      for (int k = 1; k < 4; k++)
        $display("data_clock_%0d_ui = %.6f", k, offset_ui[k]);
      for (int k = 0; k < 4; k++)
        $display("edge_clock_%0d_ui = %.6f", k, offset_ui[4 + k]);
      $display("monitor_clock_ui = %.6f", offset_ui[8]);
      $finish;
    end
    seen++;
  end

  for (genvar k = 0; k < 4; k++) begin : offsets
    always @(posedge data_clock[k])
      if (seen > 0) offset_ui[k] = wrapped(($realtime * 1e-15 - latest_s) / ui_s);
    always @(posedge edge_clock[k])
      if (seen > 0) offset_ui[4 + k] = wrapped(($realtime * 1e-15 - latest_s) / ui_s);
  end

  always @(posedge monitor_clock)
    if (seen > 0) offset_ui[8] = wrapped(($realtime * 1e-15 - latest_s) / ui_s);

endmodule
