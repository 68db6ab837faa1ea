// ht_counter co-simulation wrapper: the counter (its gate netlist build/ht_counter.v on the kit's
// functional models, `make cosim`) behind one input and one output vector, for ngspice's d_cosim
// with Icarus (benches/cosim/ht_counter_cosim.sp).
//   i = {clk_ref, rst_n, start, k[3:0], clk_ring}   o = {count[19:0], busy, done, fault}
// count reaches the analog side only while done is high (when it is valid and read), so that its
// ripple during the window forces no time points on the analog solver. d_cosim maps each port MSB
// first; without a timescale Icarus's unit is 1 s and time never moves.
`timescale 1ns / 1ps
module ht_counter_cosim (
    input  wire [7:0]  i,
    output wire [22:0] o
);
  logic [19:0] count;
  ht_counter u_cnt (
      .clk_ref (i[7]),
      .rst_n   (i[6]),
      .start   (i[5]),
      .k       (i[4:1]),
      .clk_ring(i[0]),
      .count   (count),
      .busy    (o[2]),
      .done    (o[1]),
      .fault   (o[0])
  );
  assign o[22:3] = o[1] ? count : 20'd0;
endmodule
