// Range controller packed into one input and one output vector for ngspice's d_cosim.
`timescale 1ns/1ps
module jesquad_ctl_cosim (
  input  logic [2:0] in,   // clk, rst_n, range_req (first in the deck's vector is the top bit)
  output logic [1:0] out   // range, ready
);

  jesquad_ctl ctl (
    .clk(in[2]),
    .rst_n(in[1]),
    .range_req(in[0]),
    .range(out[1]),
    .ready(out[0])
  );

endmodule
