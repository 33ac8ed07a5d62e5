// sinc3 decimator from unknown inputs through reset, with a second reset mid-run
`timescale 1ns / 1ps

module decimator_reset_tb;

  localparam real PERIOD_NS = 1.0e9 / 1.024e6;
  localparam int UNKNOWN_CLOCKS = 2;
  localparam int RESET_CLOCKS = 3;
  localparam int TAIL_CLOCKS = 4;

  logic               clk = 1'b0;
  logic               rst = 1'bx;
  logic               bit_valid = 1'bx;
  logic               bit_in = 1'bx;
  logic signed [24:0] word;
  logic               word_valid;

  logic  stream[$];
  string name;
  int    words_file = 0;
  int    first = 0, segment = 0, checked = 0, unknown = 0, written = 0;
  bit    released = 1'b0;

  sinc3_decimator decimator (
    .clk(clk), .rst(rst), .bit_valid(bit_valid), .bit_in(bit_in), .word(word), .word_valid(word_valid)
  );

  always #(PERIOD_NS / 2.0) clk = ~clk;

  `include "read_stream.svh"

  task automatic hold_reset();
    rst = 1'b1;
    bit_valid = 1'bx;
    bit_in = 1'bx;
    repeat (RESET_CLOCKS) @(negedge clk);
    rst = 1'b0;
    segment++;
  endtask

  // every clock from the first release on, during the second reset too; each edge reads what the
  // decimator registered at the one before
  always @(posedge clk) begin
    if (released) begin
      checked++;
      if ($isunknown(word)) unknown++;
      if ($isunknown(word_valid)) unknown++;
      if (word_valid === 1'b1) begin
        $fwrite(words_file, "%0d %0d\n", segment, word);
        written++;
      end
    end
  end

  // +bits=FILE, +words=FILE (segment and word a line), +first=N bits before the second reset
  initial begin
    if (!$value$plusargs("bits=%s", name)) $fatal(1, "no +bits=FILE");
    read_stream(name);
    if (!$value$plusargs("words=%s", name)) $fatal(1, "no +words=FILE");
    words_file = $fopen(name, "w");
    if (words_file == 0) $fatal(1, "cannot write %s", name);
    if (!$value$plusargs("first=%d", first)) $fatal(1, "no +first=N");
    if (first < 1 || first >= stream.size()) $fatal(1, "+first=%0d is outside the %0d bits", first, stream.size());

    repeat (UNKNOWN_CLOCKS) @(negedge clk);
    hold_reset();
    released = 1'b1;

    for (int index = 0; index < stream.size(); index++) begin
      if (index == first) hold_reset();
      bit_valid = 1'b1;
      bit_in = stream[index];
      @(negedge clk);
    end
    bit_valid = 1'b0;
    bit_in = 1'bx;
    repeat (TAIL_CLOCKS) @(negedge clk);

    $fclose(words_file);
    $display("decimator_reset_tb: %0d clocks checked, %0d unknown outputs, %0d words", checked, unknown, written);
    $finish;
  end

endmodule
