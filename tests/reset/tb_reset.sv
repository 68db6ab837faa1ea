// ht_counter reset test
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
  logic rst_n, start, auto_pd;
  logic [3:0] k;

  logic [19:0] count;
  logic        busy, done, fault, en;
  ht_counter u_dut (
      .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .auto_pd(auto_pd), .k(k),
      .clk_ring(clk_ring), .count(count), .busy(busy), .done(done), .fault(fault), .en(en));

  localparam int NOUT = 24;  // output bits: count, busy, done, fault, en
  int    unknowns = 0, wrong = 0;
  string where;

  // Count X or Z output bits once each, and with reset_values also known bits off their reset
  // values (wrong). en resets to the inverse of auto_pd.
  task automatic read_outputs(input string at, input bit reset_values);
    logic [NOUT-1:0] o;
    int n;
    o = {count, busy, done, fault, en};
    n = 0;
    foreach (o[i]) if (o[i] !== 1'b0 && o[i] !== 1'b1) n++;
    unknowns += n;
    if (n > 0)
      $display("FAIL unknown_output: %s %s count=%b busy=%b done=%b fault=%b en=%b", where, at, count,
               busy, done, fault, en);
    if (reset_values && n == 0 && o !== {23'd0, ~auto_pd}) begin
      wrong++;
      $display("FAIL reset_value: %s %s count=%0d busy=%b done=%b fault=%b en=%b", where, at, count,
               busy, done, fault, en);
    end
  endtask

  // One case from all-X: reset with start and k unknown and each clock running or at a level (a
  // clock is never X in silicon), then release, clocks running, and one k = 2 conversion.
  task automatic run_case(input string name, input logic ref_r, input logic ref_l, input logic ring_r,
                          input logic ring_l, input logic start_in_reset, input logic [3:0] k_after,
                          input logic pd);
    int cyc;
    where = $sformatf("%s auto_pd=%b", name, pd);
    $display("case %s", where);

    // power up with everything unknown
    {ref_run, ring_run} = 2'b00;
    {ref_lvl, ring_lvl, rst_n, start, auto_pd} = 5'bxxxxx;
    k = 4'bxxxx;
    #2000;

    // reset with start and k unknown and the clocks in this case's state
    ref_run = ref_r; ref_lvl = ref_l; ring_run = ring_r; ring_lvl = ring_l;
    start = start_in_reset;
    auto_pd = pd;
    #300 rst_n = 1'b0;
    #5000;
    read_outputs("in_reset", 1'b1);

    // release, then run both clocks with start low
    rst_n = 1'b1;
    #1;
    read_outputs("at_release", 1'b1);
    ref_run = 1'b1; ring_run = 1'b1;
    start = 1'b0;
    k = k_after;
    repeat (5) @(negedge clk_ref);
    read_outputs("after_5_cycles", 1'b1);

    // convert once at k = 2, with the wake when auto_pd is high
    k = 4'd2;
    start = 1'b1;
    @(negedge clk_ref);
    start = 1'b0;
    cyc = 0;
    while (done !== 1'b1 && cyc < 60) begin
      @(negedge clk_ref);
      cyc++;
    end
    if (done !== 1'b1) begin
      unknowns += NOUT;
      $display("FAIL conversion_after_reset: %s done=%b after %0d reference cycles", where, done, cyc);
    end else begin
      read_outputs("conversion_done", 1'b0);
    end
  endtask

  initial begin
    for (int pd = 0; pd <= 1; pd++) begin
      //        name                      ref run/lvl  ring run/lvl  start  k after  auto_pd
      run_case("clocks_low",              1'b0, 1'b0,  1'b0, 1'b0,   1'bx,  4'd3,    pd[0]);
      run_case("clocks_high",             1'b0, 1'b1,  1'b0, 1'b1,   1'bx,  4'bxxxx, pd[0]);
      run_case("clocks_running",          1'b1, 1'bx,  1'b1, 1'bx,   1'bx,  4'd0,    pd[0]);
      run_case("ref_running_ring_high",   1'b1, 1'bx,  1'b0, 1'b1,   1'bx,  4'bxxxx, pd[0]);
      run_case("ring_running_start_high", 1'b0, 1'b1,  1'b1, 1'bx,   1'b1,  4'd15,   pd[0]);
      run_case("ref_high_ring_low",       1'b0, 1'b1,  1'b0, 1'b0,   1'bx,  4'bxxxx, pd[0]);
    end
    $display("unknowns = %0d", unknowns);
    $display("wrong = %0d", wrong);
    $finish;
  end
endmodule
