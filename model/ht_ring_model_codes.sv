// ht_ring_model_codes: the model's frequency at every trim code, at one temperature and supply
// Plusargs: +temp=C +vdd=V; the PARAMS file by macro, -DHT_PARAMS=\"path\". Prints "code f_hz" lines.
`timescale 1ns/1ps

`ifndef HT_PARAMS
`define HT_PARAMS "model/params_tt.txt"
`endif

module ht_ring_model_codes;
    real temp_c, vdd, f_hz;
    logic [6:0] code = '0;
    logic stop = 1'b0, en = 1'b1;
    /* verilator lint_off UNUSEDSIGNAL */
    logic clk_ring;   // not read: the sweep reads f_hz
    /* verilator lint_on UNUSEDSIGNAL */

    ht_ring_model #(.PARAMS(`HT_PARAMS)) dut (.temp_c(temp_c), .vdd(vdd), .code(code), .en(en),
        .stop(stop), .f_hz(f_hz), .clk_ring(clk_ring));

    initial begin
        if (!$value$plusargs("temp=%f", temp_c)) $fatal(1, "codes: no +temp");
        if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "codes: no +vdd");
        for (int c = 0; c < 128; c++) begin
            code = 7'(c);
            #10;
            $display("%0d %.9e", c, f_hz);
        end
        $finish;
    end
endmodule
