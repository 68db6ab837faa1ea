* Conversion stimulus, trim code and count readout, shared by every deck that sets them.
*
* ht_code VDD t6..t0   param code
*   the trim code as logic levels of VDD (t0 the LSB); the frequency benches use it alone.
* ht_stim VDD clk_ref rst_n start k3 k2 k1 k0 t6..t0   params k code t_rst
*   clk_ref 1 MHz, rising at 0.5 us + n us; rst_n released at t_rst, a whole microsecond, halfway
*   between clk_ref's rising edges (or 1 ns, before the first; the times below are then to the
*   nearest edge). The reference domain leaves reset at the second rising edge after
*   (t_rst + 1.5 us), so start is high from t_rst + 2 us to t_rst + 3 us: it spans exactly the rising
*   edge at t_rst + 2.5 us, and the window runs from t_rst + 3.5 us for 2^k reference cycles. done
*   follows about four reference cycles after the window. k and the trim code are logic levels of VDD.
* ht_count c19..c0 VDD cnt
*   cnt = the count as a voltage (1 V a count): each bit above VDD/2 adds its weight.
.subckt ht_code VDD t6 t5 t4 t3 t2 t1 t0 code=64
Et6 t6 0 VDD 0 {floor(code / 64) - 2 * floor(code / 128)}
Et5 t5 0 VDD 0 {floor(code / 32) - 2 * floor(code / 64)}
Et4 t4 0 VDD 0 {floor(code / 16) - 2 * floor(code / 32)}
Et3 t3 0 VDD 0 {floor(code / 8) - 2 * floor(code / 16)}
Et2 t2 0 VDD 0 {floor(code / 4) - 2 * floor(code / 8)}
Et1 t1 0 VDD 0 {floor(code / 2) - 2 * floor(code / 4)}
Et0 t0 0 VDD 0 {code - 2 * floor(code / 2)}
.ends ht_code

.subckt ht_stim VDD clk_ref rst_n start k3 k2 k1 k0 t6 t5 t4 t3 t2 t1 t0 k=2 code=64 t_rst=1u
Vref clk_ref 0 PULSE(0 {vdd} 0.5u 1n 1n 0.499u 1u)
Vrst rst_n 0 PWL(0 0 {t_rst} 0 {t_rst + 1n} {vdd})
Vgo start 0 PWL(0 0 {t_rst + 2u} 0 {t_rst + 2u + 1n} {vdd} {t_rst + 3u} {vdd} {t_rst + 3u + 1n} 0)
Ek3 k3 0 VDD 0 {floor(k / 8) - 2 * floor(k / 16)}
Ek2 k2 0 VDD 0 {floor(k / 4) - 2 * floor(k / 8)}
Ek1 k1 0 VDD 0 {floor(k / 2) - 2 * floor(k / 4)}
Ek0 k0 0 VDD 0 {k - 2 * floor(k / 2)}
Xcode VDD t6 t5 t4 t3 t2 t1 t0 ht_code code={code}
.ends ht_stim
.subckt ht_count c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 VDD cnt
Bcnt cnt 0 V = u(v(c0) - v(VDD) / 2) + 2 * u(v(c1) - v(VDD) / 2) + 4 * u(v(c2) - v(VDD) / 2)
+ + 8 * u(v(c3) - v(VDD) / 2) + 16 * u(v(c4) - v(VDD) / 2) + 32 * u(v(c5) - v(VDD) / 2)
+ + 64 * u(v(c6) - v(VDD) / 2) + 128 * u(v(c7) - v(VDD) / 2) + 256 * u(v(c8) - v(VDD) / 2)
+ + 512 * u(v(c9) - v(VDD) / 2) + 1024 * u(v(c10) - v(VDD) / 2) + 2048 * u(v(c11) - v(VDD) / 2)
+ + 4096 * u(v(c12) - v(VDD) / 2) + 8192 * u(v(c13) - v(VDD) / 2) + 16384 * u(v(c14) - v(VDD) / 2)
+ + 32768 * u(v(c15) - v(VDD) / 2) + 65536 * u(v(c16) - v(VDD) / 2) + 131072 * u(v(c17) - v(VDD) / 2)
+ + 262144 * u(v(c18) - v(VDD) / 2) + 524288 * u(v(c19) - v(VDD) / 2)
.ends ht_count
