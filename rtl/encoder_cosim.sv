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
  encoder core (
    .clk   (control[0]),
    .rst_n (control[1]),
    .t     ({upper, lower}),
    .d     (dout)
  );
endmodule
