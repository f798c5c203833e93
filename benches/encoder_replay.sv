`timescale 1ps/1ps
// The encoder RTL replayed on the thermometer words that the converter's transistors held at each of
// the encoder clock's rising edges (cieflax/replay.py reads them from the analog run).
// +vectors=FILE names a file of one word a line, t[62] first, each bit 0, 1 or x (x: the latch line
// sat between 30 and 70 % of VDDD when the clock rose, as the co-simulation's bridge would pass it).
// After each edge the bench prints the output word d[5:0] as binary; an x in it is an undecided code.
module encoder_replay;
  localparam int MAX_EDGES = 4096;
  logic        clk = 1'b0;
  logic        rst_n;
  logic [62:0] t = '0;
  logic [5:0]  d;
  logic [62:0] words [MAX_EDGES];
  string       path;
  int          edges;

  encoder core (.clk(clk), .rst_n(rst_n), .t(t), .d(d));

  initial begin
    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors=FILE");
    if (!$value$plusargs("edges=%d", edges)) $fatal(1, "no +edges=N");
    if (edges < 1 || edges > MAX_EDGES) $fatal(1, "edges=%0d outside 1..%0d", edges, MAX_EDGES);
    for (int k = 0; k < MAX_EDGES; k++) words[k] = 'z;
    $readmemb(path, words, 0, edges - 1);
    if (words[edges - 1] === {63{1'bz}}) $fatal(1, "%s holds fewer than %0d words", path, edges);
    // reset as the converter benches give it: low from the start, released before the first clock
    #1 rst_n = 1'b0;
    #10 rst_n = 1'b1;
    for (int k = 0; k < edges; k++) begin
      #10 t = words[k];
      #10 clk = 1'b1;
      #10 $display("d %b", d);
      clk = 1'b0;
    end
    $finish;
  end
endmodule
