// model of the modulator driving the sinc3 decimator, from a dc level and a sine
//
// Plusargs name the output files: +bits=FILE (one bit a period), +words=FILE (one decimal word a
// line), +states=FILE (cells b and c at the end of each period, uA).
`timescale 1ns / 1fs

module modulator_tb #(
  parameter        CORNER     = "ideal",
  parameter real   GAIN1      = 2.0,
  parameter real   LEAK1      = 0.0,
  parameter real   SETTLE1    = 0.0,
  parameter real   OFFSET     = 0.0,
  parameter real   NOISE      = 0.0,
  parameter real   DAC1       = 12.5e-6,
  parameter real   DAC2       = 6.25e-6,
  parameter real   COPY       = 0.125,
  parameter real   GAIN2      = 1.0,
  parameter real   LEAK2      = 0.0,
  parameter real   CMP_OFFSET = 0.0,
  parameter real   TRIM_STEP  = 25e-9,
  parameter real   RANGE1     = 110e-6,
  parameter real   RANGE2     = 40e-6,
  parameter int    SEED       = 1,
  parameter real   DC_A       = 0.0,
  parameter real   SINE_A     = 0.0,
  parameter real   SINE_HZ    = 500.0,
  parameter int    TRIM_CODE  = 0,
  parameter int    PERIODS    = 160
);

  localparam real PERIOD_NS = 1.0e9 / 1.024e6;
  localparam real PI = 3.14159265358979;

  logic              clk = 1'b0;
  logic              rst = 1'b1;
  real               in_a = DC_A;
  logic signed [4:0] trim = TRIM_CODE;
  logic              dout;
  logic signed [24:0] word;
  logic              word_valid;

  int    bits_file = 0, words_file = 0, states_file = 0;
  string name;
  real   b_low = 0.0, b_high = 0.0, c_low = 0.0, c_high = 0.0;

  elvasi_modulator #(
    .CORNER(CORNER), .GAIN1(GAIN1), .LEAK1(LEAK1), .SETTLE1(SETTLE1), .OFFSET(OFFSET),
    .NOISE(NOISE), .DAC1(DAC1), .DAC2(DAC2), .COPY(COPY), .GAIN2(GAIN2), .LEAK2(LEAK2),
    .CMP_OFFSET(CMP_OFFSET), .TRIM_STEP(TRIM_STEP), .RANGE1(RANGE1), .RANGE2(RANGE2),
    .SEED(SEED)
  ) modulator (
    .clk(clk), .in_a(in_a), .trim(trim), .dout(dout)
  );

  sinc3_decimator decimator (
    .clk(clk), .rst(rst), .bit_valid(1'b1), .bit_in(dout), .word(word), .word_valid(word_valid)
  );

  // clock, p1 while high
  always #(PERIOD_NS / 2.0) clk = ~clk;

  // input at the middle of each half period
  initial begin
    #(PERIOD_NS / 4.0);
    forever begin
      in_a = DC_A + SINE_A * $sin(2.0 * PI * SINE_HZ * $realtime * 1e-9);
      #(PERIOD_NS / 2.0);
    end
  end

  initial begin
    if ($value$plusargs("bits=%s", name)) bits_file = $fopen(name, "w");
    if ($value$plusargs("words=%s", name)) words_file = $fopen(name, "w");
    if ($value$plusargs("states=%s", name)) states_file = $fopen(name, "w");
    if (TRIM_CODE < -16 || TRIM_CODE > 15) $fatal(1, "trim code %0d is outside -16 to 15", TRIM_CODE);
  end

  // one bit a period, read as the decimator reads it
  always @(posedge clk) begin
    rst <= 1'b0;
    if (!rst && bits_file != 0) $fwrite(bits_file, "%b", dout);
    if (word_valid && words_file != 0) $fwrite(words_file, "%0d\n", word);
    if (states_file != 0) $fwrite(states_file, "%.4f %.4f\n", modulator.cell_b * 1e6, modulator.cell_c * 1e6);
    if (modulator.cell_b < b_low) b_low = modulator.cell_b;
    if (modulator.cell_b > b_high) b_high = modulator.cell_b;
    if (modulator.cell_c < c_low) c_low = modulator.cell_c;
    if (modulator.cell_c > c_high) c_high = modulator.cell_c;
  end

  initial begin
    repeat (PERIODS + 1) @(posedge clk);
    #1;
    if (bits_file != 0) $fclose(bits_file);
    if (words_file != 0) $fclose(words_file);
    if (states_file != 0) $fclose(states_file);
    $display("model state b_low_ua = %.4f", b_low * 1e6);
    $display("model state b_high_ua = %.4f", b_high * 1e6);
    $display("model state c_low_ua = %.4f", c_low * 1e6);
    $display("model state c_high_ua = %.4f", c_high * 1e6);
    $finish;
  end

endmodule
