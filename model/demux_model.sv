// Data, edge and monitor demuxes: two ring cycles of quarter-rate decisions to one word on clk250.
module demux_model (
  input  logic [3:0] data_clock,
  input  logic [3:0] edge_clock,
  input  logic       monitor_clock,
  input  longint     data_cycle,
  input  longint     edge_cycle,
  input  longint     monitor_cycle,
  input  logic [3:0] data,
  input  logic [3:0] edges,
  input  logic       monitor,
  input  real        ui_s,
  input  logic       demux_rst,
  output logic       clk250,
  output logic [7:0] dq,
  output logic [7:0] eq,
  output logic [1:0] mq
);
  timeunit 1fs;
  timeprecision 1fs;

  localparam int WORDS = 4;           // words in flight
  localparam int QUEUE = 8;
  localparam int MONITOR_KEPT = 16;   // ring cycles of monitor decisions

  real    latency_ui;
  bit     running = 0;
  longint first_cycle = 0;
  int     generation = 0;
  real    start_s [8];                // rising edge of data_clock[0], by cycle

  // WORD BUFFERS
  logic [7:0] data_word [WORDS];
  logic [7:0] edge_word [WORDS];
  logic [1:0] data_halves [WORDS];
  logic [1:0] edge_halves [WORDS];
  longint     word_number [WORDS];

  // MONITOR DECISIONS
  logic   monitor_bit [MONITOR_KEPT];
  longint monitor_tag [MONITOR_KEPT];   // ring cycle of each, -1 while empty

  // OUTPUT QUEUE
  longint queue_word [QUEUE];
  longint queue_cycle [QUEUE];        // ring cycle of the word's dq[0]
  real    queue_at_s [QUEUE];
  int     queue_generation [QUEUE];
  longint queued = 0, emitted = 0;

  function automatic real now_s();
    return $realtime * 1e-15;
  endfunction

  initial begin
    latency_ui = model_params::value("demux_latency_ui");
    if (latency_ui <= 0.0 || latency_ui > 24.0)
      $fatal(1, "demux_latency_ui must lie between 0 and 24 UI");
    clk250 = 1'b0;
    dq = '0;
    eq = '0;
    mq = '0;
    foreach (monitor_tag[k])
      monitor_tag[k] = -1;
  end

  // DIVIDER
  // The divider runs on data_clock[2] and is held low by demux_rst. The word that it starts
  // with begins on the cycle of its first rising edge.
  always @(posedge data_clock[2] or posedge demux_rst)
    if (demux_rst !== 1'b0) begin
      clk250 <= 1'b0;
      running = 0;
      generation++;
      for (int w = 0; w < WORDS; w++) begin
        data_halves[w] = '0;
        edge_halves[w] = '0;
      end
    end else begin
      if (!running) begin
        running = 1;
        first_cycle = data_cycle;
      end
      clk250 <= ~clk250;
    end

  // DATA CAPTURE
  // On data_clock[0] the four decisions still hold the cycle before, since slicers update
  // through nonblocking assignments.
  longint data_index, edge_index;     // cycles since the divider started
  int     data_slot, edge_slot;
  int     tail;

  always @(posedge data_clock[0]) begin
    data_index = data_cycle - 1 - first_cycle;
    start_s[data_cycle % 8] = now_s();
    if (running && data_index >= 0) begin
      data_slot = int'((data_index / 2) % WORDS);
      if (data_index % 2 == 0) begin
        word_number[data_slot] = data_index / 2;
        data_halves[data_slot] = 2'b01;
        data_word[data_slot][3:0] = data;
        tail = int'(queued % QUEUE);
        queue_word[tail] = data_index / 2;
        queue_cycle[tail] = data_cycle - 1;
        queue_at_s[tail] = start_s[(data_cycle - 1) % 8] + latency_ui * ui_s;
        queue_generation[tail] = generation;
        queued++;
      end else begin
        data_halves[data_slot][1] = 1'b1;
        data_word[data_slot][7:4] = data;
      end
    end
  end

  // EDGE CAPTURE
  always @(posedge edge_clock[0]) begin
    edge_index = edge_cycle - 1 - first_cycle;
    if (running && edge_index >= 0) begin
      edge_slot = int'((edge_index / 2) % WORDS);
      if (edge_index % 2 == 0) begin
        edge_halves[edge_slot] = 2'b01;
        edge_word[edge_slot][3:0] = edges;
      end else begin
        edge_halves[edge_slot][1] = 1'b1;
        edge_word[edge_slot][7:4] = edges;
      end
    end
  end

  // MONITOR CAPTURE
  // The monitor clock may sit anywhere in the delay table against the data clocks, so each
  // decision is kept by its ring cycle and goes out with the dq bit of data slicer 0 of that
  // cycle. It is taken on the falling clock edge, 2 UI after the slicer decided.
  always @(negedge monitor_clock)
    if (monitor_cycle >= 0) begin
      monitor_bit[monitor_cycle % MONITOR_KEPT] = monitor;
      monitor_tag[monitor_cycle % MONITOR_KEPT] = monitor_cycle;
    end

  // WORD OUTPUT
  initial forever begin
    int     slot, w;
    longint first, second;
    wait (queued > emitted);
    slot = int'(emitted % QUEUE);
    if (queue_at_s[slot] > now_s())
      #((queue_at_s[slot] - now_s()) * 1e15);
    if (queue_generation[slot] == generation) begin
      w = int'(queue_word[slot] % WORDS);
      if (word_number[w] != queue_word[slot] || data_halves[w] != 2'b11 || edge_halves[w] != 2'b11)
        $fatal(1, "demux_model: word %0d is not complete after demux_latency_ui", queue_word[slot]);
      first = queue_cycle[slot];
      second = first + 1;
      if (monitor_tag[first % MONITOR_KEPT] != first || monitor_tag[second % MONITOR_KEPT] != second)
        $fatal(1, "demux_model: the monitor's decisions of word %0d are not in after demux_latency_ui",
               queue_word[slot]);
      dq <= data_word[w];
      eq <= edge_word[w];
      mq <= {monitor_bit[second % MONITOR_KEPT], monitor_bit[first % MONITOR_KEPT]};
    end
    emitted++;
  end

endmodule
