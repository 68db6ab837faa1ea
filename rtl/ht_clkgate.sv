// ht_clkgate: Latch-based clock gate: the enable passes while the clock is low, so gclk carries only whole
// pulses of clk.
module ht_clkgate (
    input  logic clk,
    input  logic en,
    output logic gclk
);
  logic en_l;
  always_latch
    if (!clk) en_l = en;
  assign gclk = clk & en_l;
endmodule
