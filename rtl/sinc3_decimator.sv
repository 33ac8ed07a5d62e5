// sinc3 decimation filter, ratio 256, for a 1-bit sigma-delta stream
//
// A bit of 1 counts as +1 and a bit of 0 as -1. The integrators add the bit as 0 or 1, so with
// 3 log2(256) + 1 = 25 bits of wrapping arithmetic the last comb is exact, and half the filter's
// dc gain (2^23) is taken off at the output. A word is therefore 2^23 times the mean of the +-1
// stream under the sinc3 kernel, from -2^23 (all zeros) to +2^23 (all ones).
module sinc3_decimator #(
  parameter int RATIO_LOG2 = 8,
  parameter int WIDTH = 3 * RATIO_LOG2 + 1
) (
  input  logic                    clk,
  input  logic                    rst,
  input  logic                    bit_valid,
  input  logic                    bit_in,
  output logic signed [WIDTH-1:0] word,
  output logic                    word_valid
);

  localparam logic [WIDTH-1:0] HALF_GAIN = WIDTH'(1) << (3 * RATIO_LOG2 - 1);

  logic [WIDTH-1:0]      integ1, integ2, integ3;
  logic [WIDTH-1:0]      next1, next2, next3;
  logic [WIDTH-1:0]      delay1, delay2, delay3;
  logic [WIDTH-1:0]      comb1, comb2, comb3;
  logic [RATIO_LOG2-1:0] count;
  logic                  last;

  // integrators at the bit rate
  assign next1 = integ1 + WIDTH'(bit_in);
  assign next2 = integ2 + next1;
  assign next3 = integ3 + next2;
  assign last  = bit_valid && (count == {RATIO_LOG2{1'b1}});

  always_ff @(posedge clk) begin
    if (rst) begin
      integ1 <= '0;
      integ2 <= '0;
      integ3 <= '0;
      count  <= '0;
    end else if (bit_valid) begin
      integ1 <= next1;
      integ2 <= next2;
      integ3 <= next3;
      count  <= count + 1'b1;
    end
  end

  // combs at the word rate, on the last bit of each group of 256
  assign comb1 = next3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  always_ff @(posedge clk) begin
    if (rst) begin
      delay1     <= '0;
      delay2     <= '0;
      delay3     <= '0;
      word       <= '0;
      word_valid <= 1'b0;
    end else begin
      word_valid <= last;
      if (last) begin
        delay1 <= next3;
        delay2 <= comb1;
        delay3 <= comb2;
        word   <= comb3 - HALF_GAIN;
      end
    end
  end

endmodule
