// Receive lane from the far-end transmitter to the demux outputs, as fitted real-number blocks.
module lane_model (
  input  logic [3:0]  band,
  input  logic [7:0]  fine,
  input  logic [2:0]  ctle1, ctle2,
  input  logic        mute,
  input  logic [6:0]  delay,
  input  logic [63:0] trim,
  input  logic [6:0]  monitor_delay,
  input  logic [7:0]  monitor_trim,
  input  logic        demux_rst,
  output logic        clk250,
  output logic [7:0]  dq,
  output logic [7:0]  eq,
  output logic [1:0]  mq,             // monitor decisions of the cycles of dq[0] and dq[4]
  output real         phase_error_ui    // edge clocks against the transmitter crossings, + late
);
  timeunit 1fs;
  timeprecision 1fs;

  // TRANSMITTER
  real    tx_ui_s, victim_time_s, aggressor_a_time_s, aggressor_b_time_s;
  real    origin_s, stepped_origin_s, step_at_s;
  longint count;
  logic   victim_bit, aggressor_a_bit, aggressor_b_bit;

  tx_model tx (
    .ui_s(tx_ui_s), .count(count),
    .victim_time_s(victim_time_s), .victim_bit(victim_bit),
    .aggressor_a_time_s(aggressor_a_time_s), .aggressor_a_bit(aggressor_a_bit),
    .aggressor_b_time_s(aggressor_b_time_s), .aggressor_b_bit(aggressor_b_bit),
    .origin_s(origin_s), .stepped_origin_s(stepped_origin_s), .step_at_s(step_at_s)
  );

  // CLOCKS
  real        delay_s, middle_delay_s, monitor_delay_s, ring_ui_s;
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
    .ui_s(ring_ui_s)
  );

  // FRONT END
  real        held_v [9];
  logic [8:0] held_clock;
  real        crossing_s;

  channel_frontend frontend (
    .count(count),
    .victim_time_s(victim_time_s), .victim_bit(victim_bit),
    .aggressor_a_time_s(aggressor_a_time_s), .aggressor_a_bit(aggressor_a_bit),
    .aggressor_b_time_s(aggressor_b_time_s), .aggressor_b_bit(aggressor_b_bit),
    .mute(mute), .sample_clock({monitor_clock, edge_clock, data_clock}),
    .held_v(held_v), .held_clock(held_clock), .crossing_s(crossing_s)
  );

  // SLICERS
  logic [8:0] decision;

  for (genvar k = 0; k < 8; k++) begin : slicer
    slicer_model #(.INDEX(k)) decide (
      .clock(held_clock[k]), .v(held_v[k]), .trim(trim[8 * k +: 8]), .decision(decision[k])
    );
  end

  slicer_model #(.INDEX(8)) monitor_slicer (
    .clock(held_clock[8]), .v(held_v[8]), .trim(monitor_trim), .decision(decision[8])
  );

  // DEMUX
  demux_model demux (
    .data_clock(data_clock), .edge_clock(edge_clock), .monitor_clock(monitor_clock),
    .data_cycle(data_cycle), .edge_cycle(edge_cycle), .monitor_cycle(monitor_cycle),
    .data(decision[3:0]), .edges(decision[7:4]), .monitor(decision[8]), .ui_s(ring_ui_s),
    .demux_rst(demux_rst), .clk250(clk250), .dq(dq), .eq(eq), .mq(mq)
  );

  // PHASE ERROR
  // The crossing of a transmitter boundary reaches the slicers crossing_s later. Sinusoidal
  // jitter moves the crossings, so it is taken out here and the error is the loop's tracking error.
  initial phase_error_ui = 0.0;

  for (genvar k = 0; k < 4; k++) begin : phase
    real sent_s, origin, error;

    always @(posedge edge_clock[k]) begin
      sent_s = $realtime * 1e-15 - crossing_s;
      origin = (sent_s >= step_at_s) ? stepped_origin_s : origin_s;
      error = (sent_s - origin) / tx_ui_s;
      if (tx.sj_uipp != 0.0)
        error -= tx.sinusoid_ui(sent_s);
      phase_error_ui = error - $floor(error + 0.5);
    end
  end

  // CTLE CODE
  // The pulses hold for one CTLE code only, so every data sample taken with the lane in use
  // must see that code.
  int ctle_code [2];

  initial begin
    real code;
    for (int k = 0; k < 2; k++) begin
      code = model_params::value("ctle", k);
      ctle_code[k] = int'(code);
      if (code != ctle_code[k] || code < 0 || code > 7)
        $fatal(1, "ctle takes two codes 0 to 7");
    end
  end

  always @(posedge data_clock[0])
    if (mute === 1'b0 && demux_rst === 1'b0 && (ctle1 !== 3'(ctle_code[0]) || ctle2 !== 3'(ctle_code[1])))
      $fatal(1, "lane_model: ctle %0d %0d in use, but the pulses were fitted at %0d %0d",
             ctle1, ctle2, ctle_code[0], ctle_code[1]);

endmodule
