`timescale 1ps/1ps
// Reset test of the encoder RTL in Icarus: the inputs, reset and every register start unknown with the
// clock running; reset is asserted for HELD cycles with the inputs still unknown, then released with a
// defined word a cycle. The output is sampled after each rising edge and before each falling edge
// while reset is held and for AFTER cycles after the release, until the pipeline has filled with the
// defined words. Each sample is printed with its count of unknown bits, then the totals.
module encoder_reset;
  localparam int LATENCY = 2;
  localparam int HALF_PERIOD = 2500;
  localparam int SETTLE = 300;
  localparam int BEFORE = 2;
  localparam int HELD = 4;
  localparam int AFTER = LATENCY + 2;
  logic        clk = 1'b0;
  logic        rst_n = 1'bx;
  logic [62:0] t = 'x;
  logic [5:0]  d;
  int          samples = 0;
  int          unknowns = 0;

  encoder core (.clk(clk), .rst_n(rst_n), .t(t), .d(d));

  always #HALF_PERIOD clk = ~clk;

  task automatic sample(input string phase, input int cycle);
    int bits = 0;
    for (int i = 0; i < 6; i++)
      if (d[i] !== 1'b0 && d[i] !== 1'b1) bits++;
    $display("sample %0d %s %0d %b %0d", samples, phase, cycle, d, bits);
    samples++;
    unknowns += bits;
  endtask

  // one sample 1 ps after the rising edge and one 1 ps before the falling edge
  task automatic sample_cycle(input string phase, input int cycle);
    @(posedge clk);
    #1 sample(phase, cycle);
    #(HALF_PERIOD - 2) sample(phase, cycle);
    @(negedge clk);
  endtask

  initial begin
    repeat (BEFORE) @(negedge clk);
    // an unknown reset falling to 0 is a falling edge, as from power-up
    rst_n = 1'b0;
    for (int cycle = 0; cycle < HELD; cycle++) sample_cycle("held", cycle);
    // released between clock edges, SETTLE after a falling edge, with a new ideal word each cycle from
    // then on, SETTLE after each falling edge as the latch lines give it
    for (int cycle = 0; cycle < AFTER; cycle++) begin
      #SETTLE t = {63{1'b1}} >> (63 - 7 * (cycle + 1));
      rst_n = 1'b1;
      sample_cycle("released", cycle);
    end
    $display("reset samples %0d unknowns %0d", samples, unknowns);
    $finish;
  end
endmodule
