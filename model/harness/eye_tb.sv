module eye_tb;
  timeunit 1fs;
  timeprecision 1fs;

  localparam int POINTS = 64;         // grid points a UI

  // TRANSMITTER AND FRONT END
  real        ui_s, victim_time_s, aggressor_a_time_s, aggressor_b_time_s;
  real        origin_s, stepped_origin_s, step_at_s;
  longint     count;
  logic       victim_bit, aggressor_a_bit, aggressor_b_bit;
  logic [8:0] sample_clock = '0;
  logic       mute = 1'b0;
  real        held_v [9];
  logic [8:0] held_clock;
  real        crossing_s;

  tx_model #(.JITTER(0), .FITTED_UI(1)) tx (
    .ui_s(ui_s), .count(count),
    .victim_time_s(victim_time_s), .victim_bit(victim_bit),
    .aggressor_a_time_s(aggressor_a_time_s), .aggressor_a_bit(aggressor_a_bit),
    .aggressor_b_time_s(aggressor_b_time_s), .aggressor_b_bit(aggressor_b_bit),
    .origin_s(origin_s), .stepped_origin_s(stepped_origin_s), .step_at_s(step_at_s)
  );

  channel_frontend frontend (
    .count(count),
    .victim_time_s(victim_time_s), .victim_bit(victim_bit),
    .aggressor_a_time_s(aggressor_a_time_s), .aggressor_a_bit(aggressor_a_bit),
    .aggressor_b_time_s(aggressor_b_time_s), .aggressor_b_bit(aggressor_b_bit),
    .mute(mute), .sample_clock(sample_clock),
    .held_v(held_v), .held_clock(held_clock), .crossing_s(crossing_s)
  );

  // SETTINGS
  int    bits = 127;
  real   start_s = 20e-9;
  string out_file;
  real   first_bit_s;
  logic  sent [$];

  initial begin
    void'($value$plusargs("bits=%d", bits));
    void'($value$plusargs("start_s=%f", start_s));
    mute = $test$plusargs("mute");
    if (!$value$plusargs("out=%s", out_file))
      $fatal(1, "no output file: give +out=FILE");
    if (bits < 2)
      $fatal(1, "+bits must be 2 or more");
    if (start_s < 1e-9)
      $fatal(1, "+start_s must be 1 ns or later");
  end

  // VICTIM BITS
  // The listed bits are the first that start at or after start_s.
  int index;

  always @(count)
    if (count > 0) begin
      first_bit_s = origin_s + $ceil((start_s - origin_s) / ui_s) * ui_s;
      index = int'($floor((victim_time_s - first_bit_s) / ui_s + 0.5));
      if (index == sent.size() && index < bits)
        sent.push_back(victim_bit);
    end

  // GRID
  real grid_s [$];
  real grid_v [$];

  initial begin
    int  file, points;
    real at_s;
    #1ps;
    points = int'($ceil((first_bit_s + crossing_s + (bits + 1) * ui_s - start_s) / ui_s * POINTS)) + 1;
    for (int j = 0; j < points; j++) begin
      at_s = start_s + j * ui_s / POINTS;
      #((at_s - $realtime * 1e-15) * 1e15);
      sample_clock[0] = 1'b1;
      wait (held_clock[0] === 1'b1);
      grid_s.push_back(at_s);
      grid_v.push_back(held_v[0]);
      #(ui_s / POINTS / 2 * 1e15);
      sample_clock[0] = 1'b0;
      wait (held_clock[0] === 1'b0);
    end
    if (sent.size() != bits)
      $fatal(1, "only %0d of %0d bits were sent before the grid ended", sent.size(), bits);

    // FILE
    file = $fopen(out_file, "w");
    if (file == 0)
      $fatal(1, "cannot write %s", out_file);
    $fwrite(file, "# ui_s %.9e\n# first_bit_s %.9e\n# crossing_s %.9e\n# bits ", ui_s, first_bit_s, crossing_s);
    foreach (sent[k])
      $fwrite(file, "%0d", sent[k]);
    $fwrite(file, "\n");
    foreach (grid_s[j])
      $fwrite(file, "%.9e %.9e\n", grid_s[j], grid_v[j]);
    $fclose(file);
    $display("points = %0d", points);
    $finish;
  end

endmodule
