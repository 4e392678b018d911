// Far-end transmitter: the victim lane and its two neighbours, one bit each a UI.
module tx_model #(
  parameter bit JITTER = 1,
  parameter bit FITTED_UI = 0       // run at the file's ui_s rather than at 62.5 MHz x 32
) (
  output real    ui_s,
  output longint count,             // bits emitted so far, each lane
  output real    victim_time_s,     // boundary that starts the bit just emitted
  output logic   victim_bit,
  output real    aggressor_a_time_s,
  output logic   aggressor_a_bit,
  output real    aggressor_b_time_s,
  output logic   aggressor_b_bit,
  output real    origin_s,          // boundaries lie on origin_s + n ui_s before step_at_s
  output real    stepped_origin_s,  // and on stepped_origin_s + n ui_s from then on
  output real    step_at_s
);
  timeunit 1fs;
  timeprecision 1fs;

  localparam longint PREROLL = 768; // idle bits before the first, longer than any pulse
  localparam real    LEAD_UI = 2.0; // bits are emitted this early, for pulses that start before 0
  localparam longint AGGRESSOR_A_SEED = 64'h1234567;
  localparam longint AGGRESSOR_B_SEED = 64'h5A5A5A5;

  // SETTINGS
  real    ppm = 0.0;
  real    phase_ui = 0.0;
  real    stop_us = -1.0;
  real    step_us = -1.0;
  real    step_ui = 0.0;
  string  pattern = "prbs7";
  longint seed;
  longint seed_a = AGGRESSOR_A_SEED;
  longint seed_b = AGGRESSOR_B_SEED;
  real    jitter_s = 0.0;
  real    sj_uipp = 0.0;
  real    sj_hz = 1e6;
  real    sj_start_s = 0.0;             // a harness may move this once the receiver is locked

  // GENERATORS
  // Bit n of a PRBS is b[n - order] ^ b[n - tap], and bit k of the register holds b[n - 1 - k],
  // so the new bit is bit 0 of the next register.
  function automatic longint prbs_advance(longint state, int order, int tap);
    return ((state << 1) | longint'(state[order - 1] ^ state[tap - 1])) & ((64'd1 << order) - 1);
  endfunction

  longint victim_state, state_a, state_b;

  // Payload bytes come from a 32-bit linear congruential generator, LSB first, so that no
  // PRBS checker can lock to them.
  longint     payload_state;
  int         payload_bit;
  logic [7:0] payload_byte;

  // The square pattern sends run_bits ones, then as many zeros, for a lane with few transitions.
  longint run_bits = 32;
  longint square_bit = 0;

  function automatic logic victim_next();
    if (pattern == "square") begin
      square_bit++;
      return ((square_bit - 1) / run_bits) % 2 == 0;
    end
    if (pattern == "prbs7") begin
      victim_state = prbs_advance(victim_state, 7, 6);
      return victim_state[0];
    end
    if (pattern == "prbs31") begin
      victim_state = prbs_advance(victim_state, 31, 28);
      return victim_state[0];
    end
    if (payload_bit == 8) begin
      payload_state = (payload_state * 1664525 + 1013904223) & 64'hFFFF_FFFF;
      payload_byte  = payload_state[31:24];
      payload_bit   = 0;
    end
    payload_bit++;
    return payload_byte[payload_bit - 1];
  endfunction

  function automatic logic aggressor_a_next();
    state_a = prbs_advance(state_a, 31, 28);
    return state_a[0];
  endfunction

  function automatic logic aggressor_b_next();
    state_b = prbs_advance(state_b, 31, 28);
    return state_b[0];
  endfunction

  // JITTER
  longint noise_state = 64'h2545F4914F6CDD1D;

  function automatic real uniform();
    noise_state ^= noise_state << 13;
    noise_state ^= noise_state >> 7;
    noise_state ^= noise_state << 17;
    return (real'(noise_state[52:1]) + 0.5) / 4503599627370496.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  // SINUSOIDAL JITTER
  // Phase modulation of every boundary, in UI, from zero phase at sj_start_s on the nominal grid.
  function automatic real sinusoid_ui(real t);
    if (sj_uipp == 0.0 || t < sj_start_s)
      return 0.0;
    return 0.5 * sj_uipp * $sin(6.283185307179586 * sj_hz * (t - sj_start_s));
  endfunction

  // BOUNDARY OF BIT n
  function automatic real boundary(longint n);
    real t = origin_s + n * ui_s;
    real moved = (t >= step_at_s) ? t + step_ui * ui_s : t;
    return (sj_uipp == 0.0) ? moved : moved + sinusoid_ui(t) * ui_s;
  endfunction

  function automatic void emit(longint n, logic victim, logic a, logic b);
    real t = boundary(n);
    victim_time_s      = t + (JITTER ? jitter_s * gaussian() : 0.0);
    aggressor_a_time_s = t + 0.5 * ui_s;
    aggressor_b_time_s = t + 0.5 * ui_s;
    victim_bit         = victim;
    aggressor_a_bit    = a;
    aggressor_b_bit    = b;
    count++;
  endfunction

  initial begin
    string  seeds;
    longint n;
    longint lead_bits;
    logic   victim, last, first_a, first_b;
    real    stop_s, wake_s;

    void'($value$plusargs("tx_ppm=%f", ppm));
    void'($value$plusargs("tx_phase_ui=%f", phase_ui));
    void'($value$plusargs("stop_at_us=%f", stop_us));
    void'($value$plusargs("step_at_us=%f", step_us));
    void'($value$plusargs("step_ui=%f", step_ui));
    void'($value$plusargs("pattern=%s", pattern));
    void'($value$plusargs("sj_uipp=%f", sj_uipp));
    if ($value$plusargs("sj_mhz=%f", sj_hz))
      sj_hz *= 1e6;
    if ($value$plusargs("sj_at_us=%f", sj_start_s))
      sj_start_s *= 1e-6;
    if (sj_uipp < 0.0 || sj_hz <= 0.0)
      $fatal(1, "+sj_uipp must not be negative and +sj_mhz must be positive");
    if (pattern != "prbs7" && pattern != "prbs31" && pattern != "payload" && pattern != "square")
      $fatal(1, "+pattern must be prbs7, prbs31, payload or square, got %s", pattern);
    void'($value$plusargs("run_bits=%d", run_bits));
    if (run_bits < 1)
      $fatal(1, "+run_bits must be positive");
    seed = (pattern == "prbs7") ? 64'h7F : (pattern == "prbs31") ? 64'h7FFF_FFFF : 64'd1;
    void'($value$plusargs("tx_seed=%d", seed));
    if (pattern == "prbs7" && (seed <= 0 || seed > 64'h7F))
      $fatal(1, "+tx_seed must be 1 to 127 for prbs7");
    if (pattern == "prbs31" && (seed <= 0 || seed > 64'h7FFF_FFFF))
      $fatal(1, "+tx_seed must be 1 to 2^31 - 1 for prbs31");
    if ($value$plusargs("aggressor_seeds=%s", seeds))
      if ($sscanf(seeds, "%d,%d", seed_a, seed_b) != 2 || seed_a == seed_b
          || seed_a <= 0 || seed_b <= 0 || seed_a > 64'h7FFF_FFFF || seed_b > 64'h7FFF_FFFF)
        $fatal(1, "+aggressor_seeds takes two different PRBS31 seeds a,b, got %s", seeds);
    victim_state  = seed;
    payload_state = seed;
    payload_bit   = 8;
    state_a = seed_a;
    state_b = seed_b;
    jitter_s = model_params::value("tx_jitter_rms_s");

    ui_s = (FITTED_UI ? model_params::value("ui_s") : 1.0 / (62.5e6 * 32)) / (1.0 + ppm * 1e-6);
    origin_s = phase_ui * ui_s;
    stepped_origin_s = origin_s + step_ui * ui_s;
    step_at_s = (step_us >= 0.0) ? step_us * 1e-6 : 1e30;
    stop_s = (stop_us >= 0.0) ? stop_us * 1e-6 : 1e30;
    count = 0;

    // BIT STREAM
    // The victim idles at 0 before its first bit. Each aggressor starts its PRBS on the last
    // boundary before time 0 and idles at its first bit before that, as on the transistor bench.
    lead_bits = longint'($floor((origin_s + 0.5 * ui_s) / ui_s)) + 1;
    first_a = aggressor_a_next();
    first_b = aggressor_b_next();
    last = 1'b0;
    for (n = -PREROLL; ; n++) begin
      wake_s = boundary(n) - LEAD_UI * ui_s;

      // Bits already due, the idle ones among them, go out 1 fs apart so that the frontend
      // takes each. A #0 would do, but a long run of them stops Verilator's scheduler.
      if (wake_s > $realtime * 1e-15)
        #((wake_s - $realtime * 1e-15) * 1e15);
      else
        #1;

      victim = (n < 0) ? 1'b0 : victim_next();
      if (n >= 0 && boundary(n) >= stop_s)
        victim = last;
      last = victim;
      if (n + lead_bits <= 0)
        emit(n, victim, first_a, first_b);
      else
        emit(n, victim, aggressor_a_next(), aggressor_b_next());
    end
  end

endmodule
