// Four-stage ring as a phase accumulator on its band and fine table, with the slicer clocks.
module ring_model (
  input  logic [3:0] band,
  input  logic [7:0] fine,
  input  real        delay_s,           // data-clock delay at the present code
  input  real        middle_delay_s,    // edge-clock delay, code 64
  input  real        monitor_delay_s,   // monitor-clock delay at its own code
  output logic [3:0] data_clock,
  output logic [3:0] edge_clock,
  output logic       monitor_clock,
  output longint     data_cycle,        // ring cycle of the last rising edge of data_clock[0]
  output longint     edge_cycle,        // and of edge_clock[0]
  output longint     monitor_cycle,     // and of monitor_clock, -1 before its first
  output real        ui_s               // a quarter of the ring period at the present code
);
  timeunit 1fs;
  timeprecision 1fs;

  localparam int KEPT = 16;

  // TABLE
  real low_hz [16], high_hz [16];
  real weight_hz [16][8];
  real curve_hz [16];                   // Hz per fine code squared
  bit  measured [16];
  real aperture_s;
  real kick_ui_per_unit;                // phase gained per fine-DAC unit that a code change switches on

  function automatic real frequency_of(logic [3:0] b, logic [7:0] f);
    real sum;
    if ($isunknown(b)) b = 4'd0;
    if ($isunknown(f)) f = 8'd0;
    if (!measured[b])
      return low_hz[b] + (high_hz[b] - low_hz[b]) * f / 255.0;
    sum = low_hz[b];
    for (int k = 0; k < 8; k++)
      if (f[k]) sum += weight_hz[b][k];
    return sum + curve_hz[b] * real'(f) * real'(f);
  endfunction

  // PHASE ACCUMULATOR
  real    frequency_hz;
  real    phase = 0.0;                  // cycles since the last edge
  real    updated_s = 0.0;
  longint cycles = 0;
  real    edge_time_s [KEPT];
  real    edge_ui_s [KEPT];
  real    edge_delay_s [KEPT];
  real    edge_monitor_delay_s [KEPT];
  bit     loaded = 0;

  function automatic real now_s();
    return $realtime * 1e-15;
  endfunction

  function automatic void advance();
    phase += (now_s() - updated_s) * frequency_hz;
    updated_s = now_s();
  endfunction

  // DRIFT
  // +ring_drift_ppm_per_us moves the frequency of every code from +ring_drift_at_us on, as a
  // temperature ramp would, only much faster. A harness may change the rate with set_drift.
  real drift_ppm_per_us = 0.0;
  real drift_from_s = 0.0;
  real drift_ppm = 0.0;
  real drifted_s = 0.0;

  function automatic real drift_factor();
    real since_s;
    since_s = drifted_s > drift_from_s ? drifted_s : drift_from_s;
    if (now_s() > since_s)
      drift_ppm += drift_ppm_per_us * (now_s() - since_s) * 1e6;
    drifted_s = now_s();
    return 1.0 + drift_ppm * 1e-6;
  endfunction

  function automatic void retune();
    advance();
    frequency_hz = frequency_of(band, fine) * drift_factor();
    ui_s = 0.25 / frequency_hz;
  endfunction

  function automatic void set_drift(real ppm_per_us);
    retune();
    drift_ppm_per_us = ppm_per_us;
  endfunction

  // the drift moved to ppm at once, its rate to zero
  function automatic void hold_drift(real ppm);
    retune();
    drift_ppm = ppm;
    drift_ppm_per_us = 0.0;
    retune();
  endfunction

  // SUPPLY AND TEMPERATURE ENDS
  // ring_drift_ppm holds the least and greatest drift of a fixed code over supply and temperature,
  // in ppm of the table. A file may leave it out, so it is read only here.
  function automatic real drift_end(bit greatest);
    if (model_params::count("ring_drift_ppm") != 2)
      $fatal(1, "%s: ring_drift_ppm is missing", model_params::file_name);
    if (model_params::value("ring_drift_ppm", 0) > model_params::value("ring_drift_ppm", 1))
      $fatal(1, "%s: ring_drift_ppm gives its least drift above its greatest", model_params::file_name);
    return model_params::value("ring_drift_ppm", greatest ? 1 : 0);
  endfunction

  // FINE-CODE STEPS
  // A fine-code change moves the phase at once by the measured gain of the DAC units it switches
  // on, beside the new code's frequency. A UI is a quarter of the ring period.
  logic [7:0] last_fine;

  function automatic int units_on(logic [7:0] from, logic [7:0] to);
    int on = 0;
    for (int k = 0; k < 8; k++)
      if (to[k] && !from[k])
        on += 1 << k;
    return on;
  endfunction

  always @(band or fine)
    if (loaded) begin
      retune();
      if (!$isunknown(fine) && !$isunknown(last_fine))
        phase += 0.25 * kick_ui_per_unit * units_on(last_fine, fine);
      last_fine = fine;
    end

  initial begin
    int  band_index;
    real index;
    for (int b = 0; b < 16; b++) begin
      low_hz[b] = model_params::value("ring_low_hz", b);
      high_hz[b] = model_params::value("ring_high_hz", b);
      measured[b] = 0;
      if (low_hz[b] <= 0.0 || high_hz[b] <= low_hz[b])
        $fatal(1, "ring band %0d: ring_high_hz must lie above ring_low_hz > 0", b);
    end
    for (int line = 0; line < model_params::lines("ring_weight_hz"); line++) begin
      index = model_params::line_value("ring_weight_hz", line, 0);
      band_index = int'(index);
      if (index != band_index || band_index < 0 || band_index > 15 || measured[band_index])
        $fatal(1, "ring_weight_hz line %0d: band %g is not a new band 0 to 15", line, index);
      measured[band_index] = 1;
      for (int k = 0; k < 8; k++)
        weight_hz[band_index][k] = model_params::line_value("ring_weight_hz", line, k + 1);
      curve_hz[band_index] = model_params::line_value("ring_weight_hz", line, 9);
    end
    aperture_s = model_params::value("slicer_aperture_s");
    kick_ui_per_unit = model_params::value("ring_kick_ui_per_unit");
    void'($value$plusargs("ring_drift_ppm_per_us=%f", drift_ppm_per_us));
    if ($value$plusargs("ring_drift_at_us=%f", drift_from_s))
      drift_from_s *= 1e-6;

    frequency_hz = frequency_of(band, fine);
    ui_s = 0.25 / frequency_hz;
    last_fine = fine;
    loaded = 1;

    // RING EDGES
    // A code change wakes no one, so a higher frequency can leave the edge found a few ps late.
    // Its true time is kept, and the clocks are placed from it. An edge less than 2 fs away
    // counts as reached, since a shorter delay rounds to zero.
    forever begin
      #((1.0 - phase) / frequency_hz * 1e15);
      advance();
      if ((1.0 - phase) / frequency_hz < 2e-15) begin
        edge_time_s[cycles % KEPT] = now_s() - (phase - 1.0) / frequency_hz;
        edge_ui_s[cycles % KEPT] = 0.25 / frequency_hz;
        edge_delay_s[cycles % KEPT] = delay_s;
        edge_monitor_delay_s[cycles % KEPT] = monitor_delay_s;
        phase -= 1.0;
        cycles++;
        if (drift_ppm_per_us != 0.0)
          retune();
      end
    end
  end

  // SLICER CLOCKS
  // Data clock k rises at the ring edge + k UI + delay(code) + aperture, and edge clock k half a
  // UI later with the delay of code 64.
  for (genvar k = 0; k < 4; k++) begin : clocks
    initial begin : data
      longint m = 0;
      int     slot;
      real    at_s;
      data_clock[k] = 1'b0;
      forever begin
        wait (cycles > m);
        slot = int'(m % KEPT);
        at_s = edge_time_s[slot] + k * edge_ui_s[slot] + edge_delay_s[slot] + aperture_s;
        if (at_s > now_s())
          #((at_s - now_s()) * 1e15);
        if (k == 0)
          data_cycle = m;
        data_clock[k] = 1'b1;
        #(2.0 * edge_ui_s[slot] * 1e15);
        data_clock[k] = 1'b0;
        m++;
      end
    end

    initial begin : edges
      longint m = 0;
      int     slot;
      real    at_s;
      edge_clock[k] = 1'b0;
      forever begin
        wait (cycles > m);
        slot = int'(m % KEPT);
        at_s = edge_time_s[slot] + (k + 0.5) * edge_ui_s[slot] + middle_delay_s + aperture_s;
        if (at_s > now_s())
          #((at_s - now_s()) * 1e15);
        if (k == 0)
          edge_cycle = m;
        edge_clock[k] = 1'b1;
        #(2.0 * edge_ui_s[slot] * 1e15);
        edge_clock[k] = 1'b0;
        m++;
      end
    end
  end

  // MONITOR CLOCK
  // The monitor clock rises at data clock 0's ring edge + delay(monitor code) + aperture.
  initial begin : monitor
    longint m;
    int     slot;
    real    at_s;
    m = 0;
    monitor_cycle = -1;
    monitor_clock = 1'b0;
    forever begin
      wait (cycles > m);
      slot = int'(m % KEPT);
      at_s = edge_time_s[slot] + edge_monitor_delay_s[slot] + aperture_s;
      if (at_s > now_s())
        #((at_s - now_s()) * 1e15);
      monitor_cycle = m;
      monitor_clock = 1'b1;
      #(2.0 * edge_ui_s[slot] * 1e15);
      monitor_clock = 1'b0;
      m++;
    end
  end

endmodule
