// Sequential signed divider, quotient rounded half away from zero.
module divider #(
  parameter int WIDTH = 20
) (
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic                    start,
  input  logic signed [WIDTH-1:0] numerator,
  input  logic signed [WIDTH-1:0] denominator,
  output logic                    done,
  output logic signed [WIDTH-1:0] quotient
);

  logic [WIDTH-1:0]       remainder;
  logic [WIDTH-1:0]       dividend;
  logic [WIDTH-1:0]       divisor;
  logic [WIDTH-1:0]       result;
  logic                   negative;
  logic [$clog2(WIDTH):0] bits_left;
  logic                   busy;

  logic [WIDTH-1:0] numerator_mag;
  logic [WIDTH-1:0] denominator_mag;
  logic [WIDTH:0]   trial;

  assign numerator_mag   = numerator[WIDTH-1] ? WIDTH'(-numerator) : WIDTH'(numerator);
  assign denominator_mag = denominator[WIDTH-1] ? WIDTH'(-denominator) : WIDTH'(denominator);
  assign trial           = {remainder, dividend[WIDTH-1]} - {1'b0, divisor};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      remainder <= '0;
      dividend  <= '0;
      divisor   <= '0;
      result    <= '0;
      negative  <= 1'b0;
      bits_left <= '0;
      busy      <= 1'b0;
      done      <= 1'b0;
      quotient  <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        remainder <= '0;
        dividend  <= numerator_mag + (denominator_mag >> 1);
        divisor   <= denominator_mag;
        result    <= '0;
        negative  <= numerator[WIDTH-1] ^ denominator[WIDTH-1];
        bits_left <= ($clog2(WIDTH)+1)'(WIDTH);
        busy      <= 1'b1;
      end else if (busy) begin
        if (bits_left == 0) begin
          busy     <= 1'b0;
          done     <= 1'b1;
          quotient <= negative ? -$signed(result) : $signed(result);
        end else begin
          if (!trial[WIDTH]) begin
            remainder <= trial[WIDTH-1:0];
            result    <= {result[WIDTH-2:0], 1'b1};
          end else begin
            remainder <= {remainder[WIDTH-2:0], dividend[WIDTH-1]};
            result    <= {result[WIDTH-2:0], 1'b0};
          end
          dividend  <= {dividend[WIDTH-2:0], 1'b0};
          bits_left <= bits_left - 1'b1;
        end
      end
    end

endmodule
