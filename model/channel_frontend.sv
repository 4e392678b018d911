// Channel and front end as the sum of fitted pulse responses, evaluated at each slicer clock.
module channel_frontend (
  input  longint     count,
  input  real        victim_time_s,
  input  logic       victim_bit,
  input  real        aggressor_a_time_s,
  input  logic       aggressor_a_bit,
  input  real        aggressor_b_time_s,
  input  logic       aggressor_b_bit,
  input  logic       mute,
  input  logic [8:0] sample_clock,
  output real        held_v [9],      // slicer input at the last rising edge of each clock
  output logic [8:0] held_clock,      // sample_clock, passed on once held_v is set
  output real        crossing_s       // transmitter boundary to its crossing at the slicer input
);
  timeunit 1fs;
  timeprecision 1fs;

  localparam int HISTORY = 1024;
  localparam int LONGEST = 4096;
  localparam int VICTIM = 0, AGGRESSOR_A = 1, AGGRESSOR_B = 2;

  // PULSES
  real pulse [3][LONGEST];
  int  pulse_length [3];
  real pulse_start, pulse_step, pulse_end, samples_per_s;
  real v_dc, mute_residual;

  // BITS SENT
  real bit_time [3][HISTORY];
  real bit_sign [3][HISTORY];

  function automatic real pulse_at(int lane, real tau);
    real position = (tau - pulse_start) * samples_per_s;
    int  k;
    if (position < 0.0 || position > pulse_length[lane] - 1) return 0.0;
    k = $rtoi(position);
    if (k == pulse_length[lane] - 1) return pulse[lane][k];
    return pulse[lane][k] + (position - k) * (pulse[lane][k + 1] - pulse[lane][k]);
  endfunction

  function automatic real lane_sum(int lane, real t);
    real    sum = 0.0;
    real    tau;
    int     slot;
    longint n;
    for (n = count - 1; n >= 0 && n >= count - HISTORY; n--) begin
      slot = int'(n % HISTORY);
      tau = t - bit_time[lane][slot];
      if (tau >= pulse_end) return sum;
      if (tau >= pulse_start)
        sum += bit_sign[lane][slot] * pulse_at(lane, tau);
    end
    $fatal(1, "channel_frontend: bit history shorter than the pulse response");
    return sum;
  endfunction

  function automatic real voltage(real t);
    real victim;
    victim = lane_sum(VICTIM, t);
    if (mute)
      return (victim >= 0.0 ? 0.5 : -0.5) * mute_residual;
    return v_dc + victim + lane_sum(AGGRESSOR_A, t) + lane_sum(AGGRESSOR_B, t);
  endfunction

  // STEP RESPONSE CROSSING
  // A lone rising edge at tau = 0 gives sum(k >= 0) p(tau - k ui) - sum(k >= 1) p(tau + k ui).
  function automatic real edge_response(real tau, real ui);
    real sum = 0.0;
    for (real shift = 0.0; tau - shift >= pulse_start; shift += ui)
      sum += pulse_at(VICTIM, tau - shift);
    for (real shift = ui; tau + shift < pulse_end; shift += ui)
      sum -= pulse_at(VICTIM, tau + shift);
    return sum;
  endfunction

  function automatic real find_crossing(real ui);
    real step = pulse_step / 8.0;
    real previous = edge_response(pulse_start, ui);
    real present;
    for (real tau = pulse_start + step; tau < pulse_end; tau += step) begin
      present = edge_response(tau, ui);
      if (previous < 0.0 && present >= 0.0)
        return tau - step * present / (present - previous);
      previous = present;
    end
    $fatal(1, "channel_frontend: the victim pulse gives no rising crossing");
    return 0.0;
  endfunction

  // LOAD
  initial begin
    string name [3];
    real   ui;
    name[VICTIM] = "pulse_victim";
    name[AGGRESSOR_A] = "pulse_aggressor_a";
    name[AGGRESSOR_B] = "pulse_aggressor_b";
    ui = model_params::value("ui_s");
    pulse_start = model_params::value("pulse_start_s");
    pulse_step = model_params::value("pulse_step_s");
    if (pulse_step <= 0.0)
      $fatal(1, "pulse_step_s must be positive");
    samples_per_s = 1.0 / pulse_step;
    if (pulse_start < -1.5 * ui)
      $fatal(1, "pulse_start_s must not lie more than 1.5 UI before the bit");
    for (int lane = 0; lane < 3; lane++) begin
      pulse_length[lane] = model_params::count(name[lane]);
      if (pulse_length[lane] > LONGEST)
        $fatal(1, "%s holds more than %0d samples", name[lane], LONGEST);
      for (int k = 0; k < pulse_length[lane]; k++)
        pulse[lane][k] = model_params::value(name[lane], k);
    end
    pulse_end = pulse_start + pulse_step * (pulse_length[VICTIM] - 1);
    for (int lane = 1; lane < 3; lane++)
      if (pulse_start + pulse_step * (pulse_length[lane] - 1) > pulse_end)
        pulse_end = pulse_start + pulse_step * (pulse_length[lane] - 1);
    if (pulse_end > 700 * ui)
      $fatal(1, "pulse responses longer than 700 UI");
    v_dc = model_params::value("v_dc");
    mute_residual = model_params::value("mute_residual_v");
    crossing_s = find_crossing(ui);
  end

  // SILENCE
  // +silent_at_us and +silent_us switch the far-end transmitter off: its three lanes send a
  // differential zero for every bit that starts in the interval, and the slicers then see v_dc,
  // the tails of the bits before it and their own noise.
  real silent_from_s = 1e30, silent_to_s = 1e30;

  initial begin
    real at_us, length_us;
    if ($value$plusargs("silent_at_us=%f", at_us)) begin
      length_us = 0.0;
      if (!$value$plusargs("silent_us=%f", length_us) || length_us <= 0.0)
        $fatal(1, "+silent_at_us needs a positive +silent_us");
      silent_from_s = at_us * 1e-6;
      silent_to_s = (at_us + length_us) * 1e-6;
    end
  end

  function automatic real sign_of(logic value, real at_s);
    if (at_s >= silent_from_s && at_s < silent_to_s)
      return 0.0;
    return value ? 1.0 : -1.0;
  endfunction

  // BITS
  int newest;

  always @(count) begin
    newest = int'((count - 1) % HISTORY);
    bit_time[VICTIM][newest]      = victim_time_s;
    bit_sign[VICTIM][newest]      = sign_of(victim_bit, victim_time_s);
    bit_time[AGGRESSOR_A][newest] = aggressor_a_time_s;
    bit_sign[AGGRESSOR_A][newest] = sign_of(aggressor_a_bit, aggressor_a_time_s);
    bit_time[AGGRESSOR_B][newest] = aggressor_b_time_s;
    bit_sign[AGGRESSOR_B][newest] = sign_of(aggressor_b_bit, aggressor_b_time_s);
  end

  // SAMPLE AND HOLD
  for (genvar k = 0; k < 9; k++) begin : sampler
    always @(sample_clock[k]) begin
      if (sample_clock[k] === 1'b1)
        held_v[k] = voltage($realtime * 1e-15);
      held_clock[k] = sample_clock[k];
    end
  end

endmodule
