// Ring real-number model

`timescale 1ns/1ps

module ht_ring_model #(parameter string PARAMS = "model/params_tt.txt") (
    input  real        temp_c,   // die temperature, C
    input  real        vdd,      // supply, V
    input  logic [6:0] code,     // trim code
    input  logic       en,       // 1 powers the ring; 0 holds it stopped, as stop does
    input  logic       stop,     // 1 holds the ring stopped
    output real        f_hz,     // the ring's frequency now
    output logic       clk_ring  // the converter's output: a square wave at f_hz
);
    localparam int NP = 16;
    localparam real T0 = 27.0;   // the trim temperature, C

    // parameters, from the model bench (benches/model.tcl)
    real vdd0;                // the corner's supply, V
    real n_tail;              // tail unit stacks a stage
    real iu, b;               // DAC unit at 27 C (A) and always-on units as the ring reads them
    real i_a1, i_a2, i_kv;    // ln I_u against dT, dT^2 and dVDD
    real vsw0;                // VDD - vswref at 27 C, V
    real vsw_b1, vsw_b2;      // Vsw's relative terms in dT, dT^2
    real vsw_kv;              // dVsw / dVDD
    real c0;                  // ring capacitance at 27 C and the trimmed code, F
    real c_c1, c_c2, c_c3;    // ln C against dT, dT^2, dT^3
    logic [NP-1:0] got;
    logic loaded = 1'b0;

    // one "name = value" line into its parameter; 0 when the name is unknown
    function automatic bit set_param(input logic [8*16-1:0] name, input real v);
        set_param = 1'b1;
        case (name)
            "vdd0":   begin vdd0   = v; got[0]  = 1'b1; end
            "n_tail": begin n_tail = v; got[1]  = 1'b1; end
            "iu":     begin iu     = v; got[2]  = 1'b1; end
            "b":      begin b      = v; got[3]  = 1'b1; end
            "i_a1":   begin i_a1   = v; got[4]  = 1'b1; end
            "i_a2":   begin i_a2   = v; got[5]  = 1'b1; end
            "i_kv":   begin i_kv   = v; got[6]  = 1'b1; end
            "vsw0":   begin vsw0   = v; got[7]  = 1'b1; end
            "vsw_b1": begin vsw_b1 = v; got[8]  = 1'b1; end
            "vsw_b2": begin vsw_b2 = v; got[9]  = 1'b1; end
            "vsw_kv": begin vsw_kv = v; got[10] = 1'b1; end
            "c0":     begin c0     = v; got[11] = 1'b1; end
            "c_c1":   begin c_c1   = v; got[12] = 1'b1; end
            "c_c2":   begin c_c2   = v; got[13] = 1'b1; end
            "c_c3":   begin c_c3   = v; got[14] = 1'b1; end
            default:  set_param = 1'b0;
        endcase
    endfunction

    // read the PARAMS file at time 0; any missing file, line or parameter is fatal
    initial begin : read_params
        int fd, n;
        string line;
        logic [8*16-1:0] name;   // a parameter's name, right-aligned ASCII
        real v;
        got = '0;
        got[NP-1] = 1'b1;   // spare bit
        fd = $fopen(PARAMS, "r");
        if (fd == 0) $fatal(1, "ht_ring_model: cannot open PARAMS file %s", PARAMS);
        while (!$feof(fd)) begin
            line = "";
            n = $fgets(line, fd);
            if (n <= 0) continue;
            if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
            name = '0;
            n = $sscanf(line, "%s = %f", name, v);
            if (n != 2) $fatal(1, "ht_ring_model: unparsed line in %s: %s", PARAMS, line);
            if (!set_param(name, v)) $fatal(1, "ht_ring_model: unknown parameter %s in %s", name, PARAMS);
        end
        $fclose(fd);
        if (got != '1) $fatal(1, "ht_ring_model: %s lacks parameters (mask %b)", PARAMS, got);
        loaded = 1'b1;
    end

    // the equations
    real dt, dv, i_u, i_tail, vsw, c;
    always @* begin
        dt     = temp_c - T0;
        dv     = vdd - vdd0;
        i_u    = iu * $exp(i_a1 * dt + i_a2 * dt * dt) * (1.0 + i_kv * dv);
        i_tail = n_tail * i_u * (b + real'(code));
        vsw    = vsw0 * (1.0 + vsw_b1 * dt + vsw_b2 * dt * dt) + vsw_kv * dv;
        c      = c0 * $exp(c_c1 * dt + c_c2 * dt * dt + c_c3 * dt * dt * dt);
        f_hz   = (loaded && en && !stop) ? i_tail / (c * vsw) : 0.0;
    end

    // the converter: toggles every half period of the frequency taken at the half period's start;
    // stop, or en low, holds it low
    initial begin : ring
        clk_ring = 1'b0;
        wait (loaded);
        #0.001;   // one step: the inputs are driven at time 0
        forever begin
            if (stop || !en) begin
                clk_ring = 1'b0;
                wait (!stop && en);
                /* verilator lint_off ZERODLY */
                #0;   // f_hz follows stop and en in the same time step
                /* verilator lint_on ZERODLY */
            end else if (!(f_hz > 0.0)) begin
                $fatal(1, "ht_ring_model: frequency %g Hz at %g C, %g V, code %0d", f_hz, temp_c, vdd, code);
            end else begin
                /* verilator lint_off ZERODLY */
                #(0.5e9 / f_hz);
                /* verilator lint_on ZERODLY */
                clk_ring = (stop || !en) ? 1'b0 : ~clk_ring;
            end
        end
    end
endmodule
