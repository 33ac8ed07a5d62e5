// sinc3 decimator fed from a bit file, with a repeating valid pattern
`timescale 1ns / 1ps

module decimator_tb;

  localparam int RATIO = 256;
  localparam real PERIOD_NS = 1.0e9 / 1.024e6;
  localparam int RESET_CLOCKS = 3;
  localparam int TAIL_CLOCKS = 4;

  logic               clk = 1'b0;
  logic               rst = 1'b1;
  logic               bit_valid = 1'b0;
  logic               bit_in = 1'bx;
  logic signed [24:0] word;
  logic               word_valid;

  logic  stream[$];
  string strobe = "1";
  string name;
  int    words_file = 0;
  int    fed = 0, accepted = 0, written = 0, strobe_errors = 0;
  logic  expected = 1'b0;
  bit    checking = 1'b0;

  sinc3_decimator decimator (
    .clk(clk), .rst(rst), .bit_valid(bit_valid), .bit_in(bit_in), .word(word), .word_valid(word_valid)
  );

  always #(PERIOD_NS / 2.0) clk = ~clk;

  `include "read_stream.svh"

  // word_valid must follow the 256th valid bit of each group by exactly one clock; the check reads
  // the outputs registered at the previous edge
  always @(posedge clk) begin
    if (checking) begin
      if (word_valid !== expected) strobe_errors++;
      if (word_valid === 1'b1) begin
        $fwrite(words_file, "%0d\n", word);
        written++;
      end
    end
    expected = !rst && bit_valid && (accepted % RATIO == RATIO - 1);
    if (rst) accepted = 0;
    else if (bit_valid) accepted++;
    if (rst) checking = 1'b1;
  end

  // +bits=FILE, +words=FILE, and +strobe=PATTERN of bit_valid clock by clock (1 by default)
  initial begin
    if (!$value$plusargs("bits=%s", name)) $fatal(1, "no +bits=FILE");
    read_stream(name);
    if (!$value$plusargs("words=%s", name)) $fatal(1, "no +words=FILE");
    words_file = $fopen(name, "w");
    if (words_file == 0) $fatal(1, "cannot write %s", name);
    void'($value$plusargs("strobe=%s", strobe));
    if (strobe.len() == 0) $fatal(1, "empty strobe pattern");
    for (int i = 0; i < strobe.len(); i++)
      if (strobe[i] != "0" && strobe[i] != "1") $fatal(1, "strobe pattern %s is not 0 and 1", strobe);

    repeat (RESET_CLOCKS) @(negedge clk);
    rst = 1'b0;

    // one clock a pattern step, a bit on each 1; bit_in is x between valid bits
    for (int step = 0; fed < stream.size(); step++) begin
      bit_valid = strobe[step % strobe.len()] == "1";
      bit_in = bit_valid ? stream[fed] : 1'bx;
      if (bit_valid) fed++;
      @(negedge clk);
    end
    bit_valid = 1'b0;
    bit_in = 1'bx;
    repeat (TAIL_CLOCKS) @(negedge clk);

    $fclose(words_file);
    $display("decimator_tb: %0d bits, %0d words, %0d strobe errors", fed, written, strobe_errors);
    $finish;
  end

endmodule
