// real-number model of the elvasi modulator, written half period by half period
//
// Currents are differential and in amperes. The clock's high half is p1 and its low half p2.
// Cell a samples in p1 and cell b in p2, each taking the input, the dac and the other cell's
// held current; cell c of the second integrator samples 1/8 of b and the 6.25 uA dac level in
// p1, and cell d copies c back in p2. The comparator reads c at the end of p2.
`timescale 1ns / 1fs

module elvasi_modulator #(
  parameter        CORNER     = "ideal",
  parameter real   GAIN1      = 2.0,        // change of b per period for 1 A of input
  parameter real   LEAK1      = 0.0,        // share of the first integrator's state lost per period
  parameter real   SETTLE1    = 0.0,        // share of a sample's change not settled at its end
  parameter real   OFFSET     = 0.0,        // input-referred offset, A
  parameter real   NOISE      = 0.0,        // input-referred noise, A rms over 1 Hz to 2 kHz
  parameter real   DAC1       = 12.5e-6,    // dac level into the first integrator, A
  parameter real   DAC2       = 6.25e-6,    // dac level into the second integrator, A
  parameter real   COPY       = 0.125,      // copy of b into the second integrator
  parameter real   GAIN2      = 1.0,        // change of c per period for 1 A into the second integrator
  parameter real   LEAK2      = 0.0,        // share of the second integrator's state lost per period
  parameter real   CMP_OFFSET = 0.0,        // comparator offset referred to cell c, A
  parameter real   TRIM_STEP  = 25e-9,      // trim dac step, A
  parameter real   RANGE1     = 110e-6,     // largest state a first integrator cell holds, A
  parameter real   RANGE2     = 40e-6,      // the same for the second integrator
  parameter int    SEED       = 1
) (
  input  logic              clk,
  input  real               in_a,
  input  logic signed [4:0] trim,
  output logic              dout
);

  localparam real CLOCK_HZ = 1.024e6;
  localparam real BAND_HZ = 2000.0 - 1.0;
  localparam real PI = 3.14159265358979;

  // two samples a period, white, so that the band holds NOISE
  localparam real NOISE_SAMPLE = NOISE * $sqrt(CLOCK_HZ / BAND_HZ);

  real  cell_a = 0.0, cell_b = 0.0, cell_c = 0.0, cell_d = 0.0;
  real  keep1, keep2, pass1, sample, target;
  int   seed = SEED;
  logic decision = 1'b0;

  function automatic real uniform();
    return ($unsigned($random(seed)) + 1.0) / 4294967297.0;
  endfunction

  // a cell holds no more than twice its bias a side, and is cut off beyond
  function automatic real held(input real value, input real range);
    return value > range ? range : (value < -range ? -range : value);
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * PI * uniform());
  endfunction

  // input with offset, trim, noise and the dac, as one cell sees it
  function automatic real steered(input logic d);
    return in_a + OFFSET + trim * TRIM_STEP + NOISE_SAMPLE * gaussian() - (d ? DAC1 : -DAC1);
  endfunction

  initial begin
    // per half period: a held current passes (1 - l) of itself, with (1 - l)^2 = 1 - LEAK
    keep1 = $sqrt(1.0 - LEAK1);
    keep2 = $sqrt(1.0 - LEAK2);
    pass1 = GAIN1 / (1.0 + keep1);
    $display("model parameter corner = %s", CORNER);
    $display("model parameter gain1 = %.6g", GAIN1);
    $display("model parameter leak1 = %.6g", LEAK1);
    $display("model parameter settle1 = %.6g", SETTLE1);
    $display("model parameter offset_na = %.6g", OFFSET * 1e9);
    $display("model parameter noise_na = %.6g", NOISE * 1e9);
    $display("model parameter dac1_ua = %.6g", DAC1 * 1e6);
    $display("model parameter dac2_ua = %.6g", DAC2 * 1e6);
    $display("model parameter copy = %.6g", COPY);
    $display("model parameter gain2 = %.6g", GAIN2);
    $display("model parameter leak2 = %.6g", LEAK2);
    $display("model parameter comparator_offset_na = %.6g", CMP_OFFSET * 1e9);
    $display("model parameter trim_step_na = %.6g", TRIM_STEP * 1e9);
    $display("model parameter range1_ua = %.6g", RANGE1 * 1e6);
    $display("model parameter range2_ua = %.6g", RANGE2 * 1e6);
    $display("model parameter seed = %0d", SEED);
  end

  // end of p1: a = (x - d) - b, c = c - b/8 - d/2 in units of the 12.5 uA level
  always @(negedge clk) begin
    sample = steered(decision);
    target = pass1 * sample - keep1 * cell_b;
    cell_a = held(target + SETTLE1 * (cell_a - target), RANGE1);
    cell_c = held(-keep2 * cell_d - GAIN2 * (COPY * cell_b + (decision ? DAC2 : -DAC2)), RANGE2);
  end

  // end of p2: b = -(x - d) - a, d copies c, and the comparator decides
  always @(posedge clk) begin
    sample = steered(decision);
    target = -pass1 * sample - keep1 * cell_a;
    cell_b = held(target + SETTLE1 * (cell_b - target), RANGE1);
    cell_d = held(-keep2 * cell_c, RANGE2);
    decision = (cell_c + CMP_OFFSET) > 0.0;
    dout <= decision;
  end

endmodule
