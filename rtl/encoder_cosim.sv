`timescale 1ps/1ps
// co-simulation top for ngspice d_cosim with icarus (ivlng).
// ivlng keeps one 32-bit word a port, so the 65 input bits come in three ports.
// d_cosim lists inputs port by port, msb first, so its input list reads
// rst_n clk t[62] t[61] ... t[0], the order of one vector {rst_n, clk, t},
// and its output list reads d[5] ... d[0].
module encoder_cosim (
  input  wire  [1:0]  control,
  input  wire  [30:0] upper,
  input  wire  [31:0] lower,
  output logic [5:0]  dout
);
  // the bridge passes a pin between 30 and 70 % of vddd as x, and 0 to x and x to 1 are both
  // rising edges; taken as 0 here, the clock rises once, at 70 %, as a flip-flop sees it
  wire clk   = (control[0] === 1'b1);
  wire rst_n = (control[1] === 1'b1);

  encoder core (
    .clk   (clk),
    .rst_n (rst_n),
    .t     ({upper, lower}),
    .d     (dout)
  );
endmodule
