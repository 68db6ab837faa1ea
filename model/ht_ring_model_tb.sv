// ht_ring_model_tb: the model at one point, its clock's frequency read from clk_ring's edges
// Plusargs: +temp=C +vdd=V +code=N (0..127); the PARAMS file by macro, -DHT_PARAMS=\"path\" (Icarus
// passes no string parameter down from a parent's parameter). Prints, as name = number,
// f_hz (the model's equations), f_clk (from 64 rising edges of clk_ring) and stopped_edges (rising
// edges over 1 us with stop high).
`timescale 1ns/1ps

`ifndef HT_PARAMS
`define HT_PARAMS "model/params_tt.txt"
`endif

module ht_ring_model_tb;
    real temp_c, vdd, t_first, t_last;
    logic [6:0] code;
    logic stop = 1'b0, en = 1'b1;
    real f_hz;
    logic clk_ring;
    int icode, n_stop;

    ht_ring_model #(.PARAMS(`HT_PARAMS)) dut (.temp_c(temp_c), .vdd(vdd), .code(code), .en(en), .stop(stop),
        .f_hz(f_hz), .clk_ring(clk_ring));

    initial begin
        if (!$value$plusargs("temp=%f", temp_c)) $fatal(1, "tb: no +temp");
        if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "tb: no +vdd");
        if (!$value$plusargs("code=%d", icode)) $fatal(1, "tb: no +code");
        if (icode < 0 || icode > 127) $fatal(1, "tb: code %0d outside 0..127", icode);
        code = 7'(icode);
        @(posedge clk_ring);               // one cycle to start
        @(posedge clk_ring) t_first = $realtime;
        repeat (64) @(posedge clk_ring);
        t_last = $realtime;
        $display("f_hz = %.9e", f_hz);
        $display("f_clk = %.9e", 64.0 / ((t_last - t_first) * 1e-9));
        stop = 1'b1;                        // stopped ring: no edges
        n_stop = 0;
        fork
            begin #1000; end
            forever @(posedge clk_ring) n_stop++;
        join_any
        disable fork;
        $display("stopped_edges = %0d", n_stop);
        $finish;
    end
endmodule
