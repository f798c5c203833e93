module encoder (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [62:0] t,
  output logic [5:0]  d
);
  logic [64:0] level;
  logic [64:0] corrected;
  logic [63:0] hot;
  logic [5:0]  gray;
  logic [5:0]  gray_q;
  logic [5:0]  binary;

  // no input register: each latch's SR stage holds its decision from one clk falling edge to the next,
  // so the logic runs on the latch lines directly and the first register takes the Gray code on the
  // falling edge that ends the hold (12 registers in place of 69: the registers took most of the power)

  // level[k] is thermometer bit k, with 1 below and 0 above
  assign level = {1'b0, t, 1'b1};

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

  // the Gray code is registered, not the binary: a late latch line at the code's boundary changes one bit
  // of the Gray code, so a register that takes it mid-change is one code off at most
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) gray_q <= '0;
    else        gray_q <= gray;

  // gray to binary, in the half period from clk falling to clk rising: each bit is the parity of the Gray
  // bits above it. Synthesis builds d[0]'s parity as a chain of five XORs whichever way it is written; in
  // this form the routed encoder kept 0.068 ns of setup slack at slow, in a loop form -0.041 ns
  // (docs/notes/encoder-flow.md)
  logic [2:0] pair;
  assign pair[2]   = gray_q[5] ^ gray_q[4];
  assign pair[1]   = gray_q[3] ^ gray_q[2];
  assign pair[0]   = gray_q[1] ^ gray_q[0];
  assign binary[5] = gray_q[5];
  assign binary[4] = pair[2];
  assign binary[3] = pair[2] ^ gray_q[3];
  assign binary[2] = pair[2] ^ pair[1];
  assign binary[1] = binary[2] ^ gray_q[1];
  assign binary[0] = binary[2] ^ pair[0];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) d <= '0;
    else        d <= binary;
endmodule
