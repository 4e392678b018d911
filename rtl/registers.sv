// Host register file on the word clock, with an override on every code.
module registers (
  input  logic        clk,            // word clock
  input  logic        rst_n,
  input  logic        bus_write,
  input  logic [5:0]  bus_addr,
  input  logic [31:0] bus_wdata,
  output logic [31:0] bus_rdata,

  // control
  output logic        restart,
  output logic        prbs_test,
  output logic        pattern,
  output logic        loopback,
  output logic        clear_errors,
  output logic        inject,

  // host codes
  output logic [2:0]  ctle1,
  output logic [2:0]  ctle2,
  output logic [6:0]  delay,

  // overrides
  output logic        band_override,
  output logic [3:0]  band_value,
  output logic        fine_override,
  output logic [7:0]  fine_value,
  output logic        mute_override,
  output logic        mute_value,
  output logic [8:0]  trim_override,  // data 0 to 3, edge 0 to 3, monitor
  output logic [71:0] trim_value,
  output logic [6:0]  detect_threshold,

  // margin scan
  output logic        scan_start,
  output logic        scan_point_mode,
  output logic [15:0] scan_words,
  output logic [8:0]  scan_point_trim,
  output logic [6:0]  scan_point_delay,
  input  logic        scan_busy,
  input  logic        scan_done,
  input  logic [1:0]  scan_error_code,
  input  logic [63:0] scan_edges,
  input  logic [3:0]  scan_at_end,
  input  logic [20:0] scan_errors_prev0,
  input  logic [20:0] scan_errors_prev1,

  // status
  input  logic [17:0] status,
  input  logic [3:0]  state,
  input  logic [31:0] events,
  input  logic [3:0]  error_code,
  input  logic [31:0] error_count,
  input  logic [15:0] lock_ticks,
  input  logic [15:0] last_count,
  input  logic [3:0]  band,
  input  logic [7:0]  fine,
  input  logic        mute,
  input  logic [71:0] trim
);

  // ADDRESS MAP
  localparam logic [5:0] CONTROL = 6'd0, STATUS = 6'd1, STATE = 6'd2, ERROR_CODE = 6'd3,
                         ERROR_COUNT = 6'd4, LOCK_TIME = 6'd5, FREQ_COUNT = 6'd6,
                         BAND = 6'd7, FINE = 6'd8, MUTE = 6'd9, TRIM = 6'd10,
                         CTLE1 = 6'd18, CTLE2 = 6'd19, DELAY = 6'd20,
                         SCAN_CONTROL = 6'd21, SCAN_STATUS = 6'd22, SCAN_WORDS = 6'd23, SCAN_POINT = 6'd24,
                         SCAN_TRIM_HIGH = 6'd25, SCAN_TRIM_LOW = 6'd26, SCAN_DELAY_EARLY = 6'd27,
                         SCAN_DELAY_LATE = 6'd28, SCAN_ERRORS_PREV0 = 6'd29, SCAN_ERRORS_PREV1 = 6'd30,
                         EVENTS = 6'd31, TRIM_M = 6'd32, DETECT_THRESHOLD = 6'd33;

  // WRITES
  // restart, clear_errors, inject and scan_start are pulses of one word clock.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      restart       <= 1'b0;
      prbs_test     <= 1'b0;
      pattern       <= 1'b0;
      loopback      <= 1'b0;
      clear_errors  <= 1'b0;
      inject        <= 1'b0;
      ctle1         <= 3'd0;
      ctle2         <= 3'd0;
      delay         <= 7'd64;
      band_override <= 1'b0;
      band_value    <= 4'd4;
      fine_override <= 1'b0;
      fine_value    <= 8'd128;
      mute_override <= 1'b0;
      mute_value    <= 1'b0;
      trim_override <= '0;
      trim_value    <= '0;
      detect_threshold <= 7'd16;
      scan_start       <= 1'b0;
      scan_point_mode  <= 1'b0;
      scan_words       <= 16'd256;
      scan_point_trim  <= '0;
      scan_point_delay <= 7'd64;
    end else begin
      restart      <= 1'b0;
      clear_errors <= 1'b0;
      inject       <= 1'b0;
      scan_start   <= 1'b0;
      if (bus_write)
        case (bus_addr)
          CONTROL: begin
            restart      <= bus_wdata[0];
            prbs_test    <= bus_wdata[1];
            pattern      <= bus_wdata[2];
            loopback     <= bus_wdata[3];
            clear_errors <= bus_wdata[4];
            inject       <= bus_wdata[5];
          end
          BAND: {band_override, band_value} <= {bus_wdata[31], bus_wdata[3:0]};
          FINE: {fine_override, fine_value} <= {bus_wdata[31], bus_wdata[7:0]};
          MUTE: {mute_override, mute_value} <= {bus_wdata[31], bus_wdata[0]};
          CTLE1: ctle1 <= bus_wdata[2:0];
          CTLE2: ctle2 <= bus_wdata[2:0];
          DELAY: delay <= bus_wdata[6:0];
          SCAN_CONTROL: {scan_point_mode, scan_start} <= bus_wdata[1:0];
          SCAN_WORDS: scan_words <= bus_wdata[15:0];
          SCAN_POINT: {scan_point_delay, scan_point_trim} <= {bus_wdata[22:16], bus_wdata[8:0]};
          TRIM_M: {trim_override[8], trim_value[71:64]} <= {bus_wdata[31], bus_wdata[7:0]};
          DETECT_THRESHOLD: detect_threshold <= bus_wdata[6:0];
          default:
            for (int i = 0; i < 8; i++)
              if (bus_addr == TRIM + 6'(i)) begin
                trim_override[i]      <= bus_wdata[31];
                trim_value[8*i +: 8]  <= bus_wdata[7:0];
              end
        endcase
    end

  // SCAN EDGES
  // Steps below the trained point read negative. The average is the sum of the two classes,
  // in half steps.
  function automatic logic [31:0] edge_field(input logic [15:0] steps, input logic below, input logic ended);
    logic signed [9:0] prev0, prev1;
    prev0 = below ? -$signed({2'b00, steps[7:0]}) : $signed({2'b00, steps[7:0]});
    prev1 = below ? -$signed({2'b00, steps[15:8]}) : $signed({2'b00, steps[15:8]});
    edge_field = {ended, 1'b0, prev1, prev0, prev0 + prev1};
  endfunction

  // READS, one word clock after the address
  logic [31:0] read_data;

  always_comb begin
    read_data = '0;
    case (bus_addr)
      CONTROL:     read_data = {28'd0, loopback, pattern, prbs_test, 1'b0};
      STATUS:      read_data = {14'd0, status};
      STATE:       read_data = {28'd0, state};
      ERROR_CODE:  read_data = {28'd0, error_code};
      ERROR_COUNT: read_data = error_count;
      LOCK_TIME:   read_data = {16'd0, lock_ticks};
      FREQ_COUNT:  read_data = {16'd0, last_count};
      BAND:        read_data = {band_override, 7'd0, 4'd0, band, 12'd0, band_value};
      FINE:        read_data = {fine_override, 7'd0, fine, 8'd0, fine_value};
      MUTE:        read_data = {mute_override, 7'd0, 7'd0, mute, 15'd0, mute_value};
      CTLE1:       read_data = {29'd0, ctle1};
      CTLE2:       read_data = {29'd0, ctle2};
      DELAY:       read_data = {25'd0, delay};
      SCAN_CONTROL:      read_data = {30'd0, scan_point_mode, 1'b0};
      SCAN_STATUS:       read_data = {20'd0, scan_at_end, 2'd0, scan_error_code, 1'b0, scan_error_code != 0,
                                      scan_done, scan_busy};
      SCAN_WORDS:        read_data = {16'd0, scan_words};
      SCAN_POINT:        read_data = {9'd0, scan_point_delay, 7'd0, scan_point_trim};
      SCAN_TRIM_HIGH:    read_data = edge_field(scan_edges[15:0], 1'b0, scan_at_end[0]);
      SCAN_TRIM_LOW:     read_data = edge_field(scan_edges[31:16], 1'b1, scan_at_end[1]);
      SCAN_DELAY_EARLY:  read_data = edge_field(scan_edges[47:32], 1'b1, scan_at_end[2]);
      SCAN_DELAY_LATE:   read_data = edge_field(scan_edges[63:48], 1'b0, scan_at_end[3]);
      SCAN_ERRORS_PREV0: read_data = {11'd0, scan_errors_prev0};
      SCAN_ERRORS_PREV1: read_data = {11'd0, scan_errors_prev1};
      EVENTS:            read_data = events;
      TRIM_M:            read_data = {trim_override[8], 7'd0, trim[71:64], 8'd0, trim_value[71:64]};
      DETECT_THRESHOLD:  read_data = {25'd0, detect_threshold};
      default:
        for (int i = 0; i < 8; i++)
          if (bus_addr == TRIM + 6'(i))
            read_data = {trim_override[i], 7'd0, trim[8*i +: 8], 8'd0, trim_value[8*i +: 8]};
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      bus_rdata <= '0;
    else
      bus_rdata <= read_data;

endmodule
