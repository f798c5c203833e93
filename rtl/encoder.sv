module encoder (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [62:0] t,
  output logic [5:0]  d
);
  logic [62:0] sample;
  logic [64:0] level;
  logic [64:0] corrected;
  logic [63:0] hot;
  logic [5:0]  gray;
  logic [5:0]  binary;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sample <= '0;
    else        sample <= t;

  // level[k] is thermometer bit k, with 1 below and 0 above
  assign level = {1'b0, sample, 1'b1};

  // majority of each bit and its two neighbours
  always_comb begin
    corrected[0]  = 1'b1;
    corrected[64] = 1'b0;
    for (int k = 1; k < 64; k++)
      corrected[k] = (level[k-1] & level[k]) | (level[k-1] & level[k+1]) | (level[k] & level[k+1]);
  end

  // code k is hot where corrected bit k is 1 and bit k+1 is 0
  assign hot = corrected[63:0] & ~corrected[64:1];

  // gray rom: each hot line ORs its code in through an AND, not an if, so that an unknown line (an
  // undecided latch in simulation) gives an unknown code instead of dropping out
  always_comb begin
    gray = '0;
    for (int k = 0; k < 64; k++)
      gray = gray | ({6{hot[k]}} & 6'(k ^ (k >> 1)));
  end

  // gray to binary
  always_comb
    for (int i = 0; i < 6; i++)
      binary[i] = ^(gray >> i);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) d <= '0;
    else        d <= binary;
endmodule
