// tb_reset: ht_counter's reset test, for the RTL and for the gate netlist (same bench).
//
// Each case starts from all-X (inputs, clocks and rst_n unknown, so every flop is unknown), then
// holds rst_n low with start and k unknown and each clock low, high or running (a clock is never X
// in silicon, so not during reset), releases it, and
// reads count, busy, done and fault: at the end of reset, just after release, after five reference
// cycles with both clocks running, and when a k = 2 conversion is done. Every output bit that is X
// or Z at a check counts once; a conversion that never ends counts all 23 bits. A known bit that is
// not its reset value is counted apart (wrong).
// Prints "FAIL <check>: <values>" for each, then "unknowns = N" and "wrong = N".
`timescale 1ns / 1ps
module tb_reset;
  // free-running clocks: 1 MHz reference, a ring near 10 MHz (its period off the reference's grid)
  logic ref_osc = 1'b0, ring_osc = 1'b0;
  always #500.0 ref_osc = ~ref_osc;
  always #48.7 ring_osc = ~ring_osc;

  // each clock: running, or held at a level (0, 1 or X)
  logic ref_run, ring_run, ref_lvl, ring_lvl;
  wire  clk_ref  = ref_run ? ref_osc : ref_lvl;
  wire  clk_ring = ring_run ? ring_osc : ring_lvl;
  logic rst_n, start;
  logic [3:0] k;

  logic [19:0] count;
  logic        busy, done, fault;
  ht_counter u_dut (
      .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .k(k), .clk_ring(clk_ring),
      .count(count), .busy(busy), .done(done), .fault(fault));

  int    unknowns = 0, wrong = 0;
  string where;

  // X or Z bits of the outputs; with reset, also known bits off their reset values
  task automatic read_outputs(input string at, input bit reset_values);
    logic [22:0] o;
    int n;
    o = {count, busy, done, fault};
    n = 0;
    foreach (o[i]) if (o[i] !== 1'b0 && o[i] !== 1'b1) n++;
    unknowns += n;
    if (n > 0) $display("FAIL unknown_output: %s %s count=%b busy=%b done=%b fault=%b", where, at, count, busy, done, fault);
    if (reset_values && n == 0 && o !== 23'd0) begin
      wrong++;
      $display("FAIL reset_value: %s %s count=%0d busy=%b done=%b fault=%b", where, at, count, busy, done, fault);
    end
  endtask

  // one case: clocks during reset (run or level), start and k after release
  task automatic run_case(input string name, input logic ref_r, input logic ref_l, input logic ring_r,
                          input logic ring_l, input logic start_in_reset, input logic [3:0] k_after);
    int cyc;
    where = name;
    // power-up: everything unknown
    {ref_run, ring_run} = 2'b00;
    {ref_lvl, ring_lvl, rst_n, start} = 4'bxxxx;
    k = 4'bxxxx;
    #2000;
    // reset with the data inputs unknown and the clocks in this case's state
    ref_run = ref_r; ref_lvl = ref_l; ring_run = ring_r; ring_lvl = ring_l;
    start = start_in_reset;
    #300 rst_n = 1'b0;
    #5000;
    read_outputs("in_reset", 1'b1);
    // release, then clocks running with start low
    rst_n = 1'b1;
    #1;
    read_outputs("at_release", 1'b1);
    ref_run = 1'b1; ring_run = 1'b1;
    start = 1'b0;
    k = k_after;
    repeat (5) @(negedge clk_ref);
    read_outputs("after_5_cycles", 1'b1);
    // one k = 2 conversion
    k = 4'd2;
    start = 1'b1;
    @(negedge clk_ref);
    start = 1'b0;
    cyc = 0;
    while (done !== 1'b1 && cyc < 20) begin
      @(negedge clk_ref);
      cyc++;
    end
    if (done !== 1'b1) begin
      unknowns += 23;
      $display("FAIL conversion_after_reset: %s done=%b after %0d reference cycles", where, done, cyc);
    end else begin
      read_outputs("conversion_done", 1'b0);
    end
  endtask

  initial begin
    //        name                     ref run/lvl  ring run/lvl  start  k after
    run_case("clocks_low",             1'b0, 1'b0,  1'b0, 1'b0,   1'bx,  4'd3);
    run_case("clocks_high",            1'b0, 1'b1,  1'b0, 1'b1,   1'bx,  4'bxxxx);
    run_case("clocks_running",         1'b1, 1'bx,  1'b1, 1'bx,   1'bx,  4'd0);
    run_case("ref_running_ring_high",  1'b1, 1'bx,  1'b0, 1'b1,   1'bx,  4'bxxxx);
    run_case("ring_running_start_high", 1'b0, 1'b1, 1'b1, 1'bx,   1'b1,  4'd15);
    run_case("ref_high_ring_low",      1'b0, 1'b1,  1'b0, 1'b0,   1'bx,  4'bxxxx);
    $display("unknowns = %0d", unknowns);
    $display("wrong = %0d", wrong);
    $finish;
  end
endmodule
