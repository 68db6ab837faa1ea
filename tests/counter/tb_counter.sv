// ht_counter self-checking testbench
`timescale 1ns / 1ps
// the model's parameter file, as a macro: Icarus 13 overrides a string parameter from a literal only
`ifndef HT_MODEL_PARAMS
`define HT_MODEL_PARAMS "model/params_tt.txt"
`endif
module tb_counter;
  localparam real T_REF     = 1000.0;  // clk_ref, 1 MHz
  localparam real REF_PHASE = 0.137;   // off the ns grid, so that shared time steps stay rare
  localparam int  KMAX      = 15;
  localparam int  MIN_CHECKS = 2000;   // fewer means the bench skipped its cases

  typedef enum {RUN, STOPPED, STOP_MID, BUSY_START, RESET_MID, CHAIN, PD_RAISE} kind_t;

  // ---------------- stimulus and the model ----------------
  logic       clk_ref = 1'b0, rst_n = 1'b0, start = 1'b0, stop = 1'b0, auto_pd = 1'b0;
  logic [3:0] k = '0;
  logic [6:0] code = 7'd64;
  real        temp_c = 27.0, vdd = 1.8, f_hz;
  logic       clk_model;
  logic [19:0] count;
  logic        busy, done, fault, en;

  ht_ring_model #(.PARAMS(`HT_MODEL_PARAMS)) u_model (
      .temp_c(temp_c), .vdd(vdd), .code(code), .en(en), .stop(stop), .f_hz(f_hz),
      .clk_ring(clk_model));

  // a crawling ring, from the bench: a square wave at f_crawl while crawl and en are high
  logic crawl = 1'b0, clk_crawl = 1'b0;
  real  f_crawl = 2.0e6;
  always begin
    if (!(crawl && en)) begin clk_crawl = 1'b0; wait (crawl && en); end
    else begin #(0.5e9 / f_crawl); clk_crawl = crawl & en & ~clk_crawl; end
  end
  wire clk_ring = crawl ? clk_crawl : clk_model;

  initial begin
    #(REF_PHASE);
    forever #(T_REF / 2) clk_ref = ~clk_ref;
  end

  // ---------------- the counter ----------------
  ht_counter u_dut (
      .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .auto_pd(auto_pd), .k(k),
      .clk_ring(clk_ring), .count(count), .busy(busy), .done(done), .fault(fault), .en(en));
  int FLOOR_Q2, WAKE;  // the counter's own floor and wake
  initial begin
    FLOOR_Q2 = u_dut.FLOOR_Q2;
    WAKE     = u_dut.WAKE;
  end

  // ---------------- checks ----------------
  int    failures = 0, checks = 0;
  string cond = "";
  task automatic check(input bit ok, input string name, input string vals);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s %s", name, cond, vals);
    end
  endtask

  // The bench counts ring edges over the window itself. Both window edges reach the ring domain
  // through the same two flops and the clock gate, so the count equals the bench's exactly. A ring
  // edge in the same time step as a window edge may fall either side of it (in silicon the
  // synchroniser's metastable case), which allows one count for each such tie.
  longint  ring_edges = 0;
  realtime t_last_ring = -1.0, t_open = -2.0, t_close = -2.0;
  bit      tie_open, tie_close;
  always @(posedge clk_ring) begin
    ring_edges <= ring_edges + 1;  // read by the window marks in the same step before it moves
    t_last_ring = $realtime;
    if ($realtime == t_open)  tie_open = 1'b1;
    if ($realtime == t_close) tie_close = 1'b1;
  end

  // count stable while done
  always @(count)
    if (done === 1'b1 && rst_n === 1'b1)
      check(1'b0, "count_moved_while_done", $sformatf("count=%0d", count));

  // check en and the powered-down ring at every reference cycle, reset included
  int en_samples = 0, down_samples = 0;
  always @(negedge clk_ref)
    if (auto_pd === 1'b0 || auto_pd === 1'b1) begin
      en_samples++;
      if (en !== (~auto_pd | busy))
        check(1'b0, "en", $sformatf("auto_pd=%b busy=%b en=%b rst_n=%b", auto_pd, busy, en, rst_n));
      if (en === 1'b0) begin
        down_samples++;
        if (clk_ring !== 1'b0) check(1'b0, "ring_low_while_down", $sformatf("clk_ring=%b", clk_ring));
      end
    end

  // no rising ring edge while the core is down
  always @(posedge clk_ring)
    if (en !== 1'b1)
      check(1'b0, "ring_edge_while_down", $sformatf("en=%b auto_pd=%b busy=%b", en, auto_pd, busy));

  function automatic bit below_floor(input logic [19:0] c, input int kk);
    below_floor = ((longint'(c) * 4) >> kk) < FLOOR_Q2;
  endfunction

  // every output at its reset value for n reference cycles
  task automatic expect_reset_values(input int kk, input int n, input string name);
    repeat (n) begin
      @(negedge clk_ref);
      check(count === '0 && busy === 1'b0 && done === 1'b0 && fault === 1'b0 && en === ~auto_pd, name,
            $sformatf("k=%0d count=%0d busy=%b done=%b fault=%b en=%b", kk, count, busy, done, fault, en));
    end
  endtask

  // One conversion of window 2^kk; what to expect follows kind. A chained conversion raises start
  // in the cycle that saw done, and a CHAIN conversion returns in that cycle for it.
  task automatic convert(input int kk, input kind_t kind, input bit chained = 1'b0);
    longint n_open, n_close, n;
    int     cyc, done_cyc, half, tol, limit;
    bit     pd, clean;
    logic [19:0] c;
    half  = (1 << kk) / 2;
    limit = (1 << kk) + 8;
    clean = (kind == RUN || kind == CHAIN || kind == PD_RAISE) && !crawl;
    if (!chained) @(negedge clk_ref);
    k = kk[3:0];
    start = 1'b1;
    pd = auto_pd;
    @(posedge clk_ref);  // start taken
    @(negedge clk_ref);
    start = 1'b0;
    check(busy === 1'b1 && done === 1'b0 && fault === 1'b0 && en === 1'b1, "start_flags",
          $sformatf("k=%0d busy=%b done=%b fault=%b en=%b", kk, busy, done, fault, en));

    // wait out the wake when the start found the core down
    if (pd)
      for (int w = 1; w <= WAKE; w++) begin
        @(posedge clk_ref);
        @(negedge clk_ref);
        start = (kind == BUSY_START) && (w == WAKE / 2);
        check(busy === 1'b1 && done === 1'b0 && en === 1'b1, "busy_in_wake",
              $sformatf("k=%0d wake cycle=%0d busy=%b done=%b en=%b", kk, w, busy, done, en));
      end
    start = 1'b0;
    @(posedge clk_ref);  // the window opens
    n_open = ring_edges;
    t_open = $realtime;
    tie_open = (t_last_ring == $realtime);
    cyc = 0;
    done_cyc = -1;
    while (done_cyc < 0 && cyc < limit + 4) begin
      @(posedge clk_ref);
      cyc++;
      if (cyc == (1 << kk)) begin  // the window closes
        n_close = ring_edges;
        t_close = $realtime;
        tie_close = (t_last_ring == $realtime);
      end
      @(negedge clk_ref);
      start = (kind == BUSY_START) && (cyc == half || cyc == (1 << kk) + 1);
      if (kind == STOP_MID && cyc == half) stop = 1'b1;
      if (kind == PD_RAISE && cyc == half) auto_pd = 1'b1;
      if (done === 1'b1) done_cyc = cyc;
      else
        check(busy === 1'b1 && done === 1'b0 && en === 1'b1, "busy_until_done",
              $sformatf("k=%0d cycle=%0d busy=%b done=%b en=%b", kk, cyc, busy, done, en));
      if (kind == RESET_MID && cyc == half) begin
        rst_n = 1'b0;
        expect_reset_values(kk, 3, "reset_values");
        rst_n = 1'b1;
        expect_reset_values(kk, 4, "after_reset");
        return;
      end
    end
    start = 1'b0;
    check(done_cyc > 0 && done_cyc <= limit, "done_in_time",
          $sformatf("k=%0d done after %0d reference cycles (limit %0d)", kk, done_cyc, limit));
    check(busy === 1'b0, "busy_with_done", $sformatf("k=%0d busy=%b", kk, busy));
    if (clean)
      check(done_cyc == (1 << kk) + 4, "done_timing",
            $sformatf("k=%0d auto_pd=%b done %0d reference cycles after the window opened (%0d)",
                      kk, pd, done_cyc, (1 << kk) + 4));
    c = count;
    if (kind == STOPPED || kind == STOP_MID) begin
      check(fault === 1'b1, "stopped_fault", $sformatf("k=%0d fault=%b count=%0d", kk, fault, c));
    end else begin
      n   = n_close - n_open;
      tol = tie_open + tie_close;
      check(!$isunknown(c) && (longint'(c) - n <= tol) && (n - longint'(c) <= tol), "count",
            $sformatf("k=%0d count=%0d ring_edges=%0d tol=%0d f_hz=%0.0f", kk, c, n, tol, f_hz));
      check(fault === below_floor(c, kk), "fault_floor",
            $sformatf("k=%0d count=%0d fault=%b floor_q2=%0d", kk, c, fault, FLOOR_Q2));
    end
    if (kind == CHAIN) return;

    // done holds, count stable, and a start while busy left nothing behind
    repeat (3) begin
      @(negedge clk_ref);
      check(done === 1'b1 && busy === 1'b0 && count === c, "done_holds",
            $sformatf("k=%0d done=%b busy=%b count=%0d was %0d", kk, done, busy, count, c));
    end
  endtask

  task automatic settle_ref(input int n);
    repeat (n) @(negedge clk_ref);
  endtask

  // hold a done conversion for n reference cycles with the core down
  task automatic hold_down(input int kk, input int n);
    logic [19:0] c;
    longint edges;
    c = count;
    edges = ring_edges;
    settle_ref(n);
    check(done === 1'b1 && en === 1'b0 && count === c, "count_held_down",
          $sformatf("k=%0d after %0d cycles done=%b en=%b count=%0d was %0d", kk, n, done, en, count, c));
    check(ring_edges == edges, "no_ring_edges_down",
          $sformatf("k=%0d %0d ring edges in %0d cycles down", kk, ring_edges - edges, n));
  endtask

  task automatic begin_case(input string name);
    cond = name;
    $display("case %s", name);
  endtask

  // ---------------- the cases ----------------
  real temps[3] = '{-40.0, 27.0, 125.0};
  int  codes[3] = '{0, 64, 127};
  real vdds[2]  = '{1.62, 1.98};

  // run the start, reset, stopped-ring and crawl cases in the present auto_pd mode
  task automatic special_cases(input string mode);
    temp_c = 27.0; code = 7'd64; vdd = 1.62;

    // start while busy: ignored
    begin_case({mode, " start_while_busy temp=27 code=64 vdd=1.62"});
    for (int kk = 2; kk <= 6; kk += 2) convert(kk, BUSY_START);

    // reset in the middle of a window, then a right conversion
    begin_case({mode, " reset_mid temp=27 code=64 vdd=1.62"});
    for (int kk = 2; kk <= 6; kk += 2) begin
      convert(kk, RESET_MID);
      convert(kk, RUN);
    end

    // stopped ring: stopped before start, and stopped in the window; then running again
    begin_case({mode, " stopped temp=27 code=64 vdd=1.62"});
    stop = 1'b1;
    settle_ref(2);
    for (int kk = 0; kk <= 8; kk += 4) convert(kk, STOPPED);
    stop = 1'b0;
    settle_ref(2);
    convert(3, RUN);

    // Stop the ring in the window, then let it run again while done is high (the count must hold),
    // then convert right. +restart_under_reset restarts the ring under reset instead.
    begin_case({mode, " stop_mid temp=27 code=64 vdd=1.62"});
    for (int kk = 2; kk <= 6; kk += 2) begin
      convert(kk, STOP_MID);
      if ($test$plusargs("restart_under_reset")) rst_n = 1'b0;
      stop = 1'b0;
      settle_ref(2);
      rst_n = 1'b1;
      settle_ref(2);
      convert(kk, RUN);
    end

    // crawling ring: 2 MHz (fault), then either side of the floor at k = 7 and 10
    crawl = 1'b1;
    f_crawl = 2.0e6;
    begin_case({mode, " crawl f=2MHz"});
    for (int kk = 2; kk <= 8; kk += 3) begin
      convert(kk, RUN);
      check(fault === 1'b1, "crawl_fault", $sformatf("k=%0d fault=%b count=%0d", kk, fault, count));
    end
    for (int kk = 7; kk <= 10; kk += 3) begin
      f_crawl = (FLOOR_Q2 - 0.4) * 0.25e6;
      begin_case($sformatf("%s below_floor f=%0.0f", mode, f_crawl));
      convert(kk, RUN);
      check(fault === 1'b1, "floor_below", $sformatf("k=%0d fault=%b count=%0d", kk, fault, count));
      f_crawl = (FLOOR_Q2 + 0.4) * 0.25e6;
      begin_case($sformatf("%s above_floor f=%0.0f", mode, f_crawl));
      convert(kk, RUN);
      check(fault === 1'b0, "floor_above", $sformatf("k=%0d fault=%b count=%0d", kk, fault, count));
    end
    crawl = 1'b0;
  endtask

  initial begin
    rst_n = 1'b0;
    settle_ref(3);
    rst_n = 1'b1;
    settle_ref(3);

    // k = 0..12 at every temperature, code and supply
    begin_case("always_on sweep");
    foreach (temps[t])
      foreach (codes[c])
        foreach (vdds[v]) begin
          temp_c = temps[t];
          code   = codes[c][6:0];
          vdd    = vdds[v];
          cond   = $sformatf("temp=%0.0f code=%0d vdd=%0.2f", temp_c, code, vdd);
          settle_ref(2);
          for (int kk = 0; kk <= 12; kk++) convert(kk, RUN);
        end

    // k = 13..15 at one condition
    temp_c = 27.0; code = 7'd64; vdd = 1.62;
    begin_case("always_on temp=27 code=64 vdd=1.62");
    for (int kk = 13; kk <= KMAX; kk++) convert(kk, RUN);

    special_cases("always_on");

    // auto_pd high: k = 0..10 at every temperature and supply, each done held 100 cycles down
    auto_pd = 1'b1;
    begin_case("power_down sweep");
    foreach (temps[t])
      foreach (vdds[v]) begin
        temp_c = temps[t];
        code   = 7'd64;
        vdd    = vdds[v];
        cond   = $sformatf("power_down temp=%0.0f code=64 vdd=%0.2f", temp_c, vdd);
        settle_ref(2);
        for (int kk = 0; kk <= 10; kk++) begin
          convert(kk, RUN);
          hold_down(kk, 100);
        end
      end

    // back to back: a start in the cycle right after done, the core down for that cycle
    temp_c = 27.0; code = 7'd64; vdd = 1.62;
    begin_case("power_down back_to_back temp=27 code=64 vdd=1.62");
    for (int kk = 0; kk <= 6; kk += 2) begin
      convert(kk, CHAIN);
      check(done === 1'b1 && busy === 1'b0 && en === 1'b0, "down_between",
            $sformatf("k=%0d done=%b busy=%b en=%b", kk, done, busy, en));
      convert(kk, CHAIN, 1'b1);
      convert(kk, RUN, 1'b1);
    end

    special_cases("power_down");

    // auto_pd raised during a window: the core stays up until done
    auto_pd = 1'b0;
    settle_ref(2);
    begin_case("pd_raised_mid temp=27 code=64 vdd=1.62");
    for (int kk = 2; kk <= 6; kk += 2) begin
      convert(kk, PD_RAISE);
      auto_pd = 1'b0;
    end

    // auto_pd low again: the core powers up at once and a start skips the wake
    auto_pd = 1'b1;
    convert(4, RUN);
    auto_pd = 1'b0;
    settle_ref(2);
    begin_case("always_on again temp=27 code=64 vdd=1.62");
    for (int kk = 0; kk <= 6; kk += 3) convert(kk, RUN);

    // put the state machine in an unused code mid-window: it must end the conversion with fault
    auto_pd = 1'b1;
    settle_ref(2);
    begin_case("state_upset temp=27 code=64 vdd=1.62");
    @(negedge clk_ref) start = 1'b1;
    @(negedge clk_ref) start = 1'b0;
    repeat (WAKE + 4) @(negedge clk_ref);
    check(u_dut.state === u_dut.OPEN, "upset_in_window", $sformatf("state=%0d", u_dut.state));
    force u_dut.state[2] = 1'b1;  // OPEN (3) becomes 7
    #1 release u_dut.state[2];
    repeat (2) @(negedge clk_ref);
    check(busy === 1'b0 && done === 1'b1 && fault === 1'b1 && en === 1'b0, "upset_ends",
          $sformatf("busy=%b done=%b fault=%b en=%b", busy, done, fault, en));
    convert(4, RUN);
    auto_pd = 1'b0;
    settle_ref(2);

    cond = "";
    check(en_samples > 0 && down_samples > 0, "en_sampled",
          $sformatf("en_samples=%0d down_samples=%0d", en_samples, down_samples));
    if (checks < MIN_CHECKS) begin
      failures++;
      $display("FAIL too_few_checks: %0d checks ran (at least %0d)", checks, MIN_CHECKS);
    end
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // bound on simulated time: every case above ends well inside it
  initial begin
    #400ms;
    $display("FAIL timeout: the bench did not finish in 400 ms of simulated time");
    $display("failures = %0d", failures + 1);
    $fatal(1, "tb_counter: time-out");
  end
endmodule
