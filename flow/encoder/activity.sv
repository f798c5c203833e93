`timescale 1ns/10ps

module encoder_activity;
  parameter string STIMULUS = "stimulus.hex";
  parameter string VCD = "activity.vcd";
  parameter int WARMUP = 8;
  parameter int RECORD = 128;
  parameter real PERIOD = 5.0;
  localparam int SAMPLES = WARMUP + RECORD;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [62:0] t = '0;
  logic [5:0]  d;
  logic [62:0] words [SAMPLES];

  encoder dut (.clk(clk), .rst_n(rst_n), .t(t), .d(d));

  always #(PERIOD / 2) clk = ~clk;

  // the latch lines settle 0.3 ns after the falling edge, as in the converter
  initial begin
    $readmemh(STIMULUS, words);
    #(PERIOD / 4) rst_n = 1'b1;
    for (int n = 0; n < SAMPLES; n++) begin
      @(negedge clk);
      #0.3 t = words[n];
    end
  end

  // activity over whole records after the warm-up, while the lines still move
  initial begin
    repeat (WARMUP + 1) @(posedge clk);
    $dumpfile(VCD);
    $dumpvars(0, dut);
    repeat (RECORD) @(posedge clk);
    $finish;
  end

  always @(negedge clk) $display("d %0d %0d", $time, d);
endmodule
