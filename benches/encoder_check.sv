`timescale 1ps/1ps
// Self-checking bench of the encoder RTL: one vector a clock cycle, back to back, each output checked
// LATENCY cycles after its word went in. +vectors=FILE holds one vector a line: its index, the word
// t[62:0] (t[62] first) and the expected code d[5:0] (d5 first), from cieflax/encoding.py;
// +count=N is how many the file must hold. The bench prints each output word it checked, then its count.
module encoder_check;
  localparam int LATENCY = 2;
  localparam int HALF_PERIOD = 2500;
  localparam int SETTLE = 300;
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [62:0] t = '0;
  logic [5:0]  d;
  logic [62:0] words [$];
  logic [5:0]  codes [$];
  logic [62:0] word;
  logic [5:0]  code;
  string       path;
  int          count, index, file, failures;

  encoder core (.clk(clk), .rst_n(rst_n), .t(t), .d(d));

  always #HALF_PERIOD clk = ~clk;

  initial begin
    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors=FILE");
    if (!$value$plusargs("count=%d", count)) $fatal(1, "no +count=N");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    // each line names its index, so that a dropped or split line stops the load
    while ($fscanf(file, "%d %b %b\n", index, word, code) == 3) begin
      if (index != words.size()) $fatal(1, "%s: vector %0d where %0d was due", path, index, words.size());
      words.push_back(word);
      codes.push_back(code);
    end
    $fclose(file);
    if (words.size() != count) $fatal(1, "%s holds %0d vectors, not %0d", path, words.size(), count);

    // reset for two cycles, released between rising edges
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    // word m goes in SETTLE after falling edge m, as the latch lines settle after the latches fire; its
    // code is out after the second rising edge after it
    failures = 0;
    for (int m = 0; m < count + LATENCY; m++) begin
      @(negedge clk);
      if (m >= LATENCY) begin
        $display("out %0d %b", m - LATENCY, d);
        if (d !== codes[m - LATENCY]) failures++;
      end
      #SETTLE t = (m < count) ? words[m] : '0;
    end
    $display("checked %0d failures %0d", count, failures);
    $finish;
  end
endmodule
