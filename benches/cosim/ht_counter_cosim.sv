// ht_counter co-simulation wrapper

// count reaches the analog side only while done is high, so that its ripple during the window forces
// no time points on the analog solver. d_cosim maps each port MSB first, and without a timescale
// Icarus's unit is 1 s and time never moves.
`timescale 1ns / 1ps
module ht_counter_cosim (
    input  wire [8:0]  i,  // {clk_ref, rst_n, start, auto_pd, k[3:0], clk_ring}
    output wire [23:0] o   // {count[19:0], busy, done, fault, en}
);
  logic [19:0] count;
  ht_counter u_cnt (
      .clk_ref (i[8]),
      .rst_n   (i[7]),
      .start   (i[6]),
      .auto_pd (i[5]),
      .k       (i[4:1]),
      .clk_ring(i[0]),
      .count   (count),
      .busy    (o[3]),
      .done    (o[2]),
      .fault   (o[1]),
      .en      (o[0])
  );
  assign o[23:4] = o[2] ? count : 20'd0;
endmodule
