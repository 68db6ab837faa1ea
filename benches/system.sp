hortherm system bench: the whole circuit from power-up, one k = 4 conversion, code 64
* hortherm (analog blocks as transistors, ht_counter as sky130_fd_sc_hd cells at transistor level)
* from a 1 us supply ramp; reset released at 2 us (3.5 us in the reference domain), start sampled at
* 4.5 us, so the window is the 16 reference cycles from 5.5 us to 21.5 us. The count is read at
* 24.8 us, after done. benches/system_post.py counts the rising edges of clk_ring in the window
* (count_error is the counter's count against them) and checks that done rose and fault did not.
* The stopped-ring case (finding DR6) is the stopped bench.
.include cells/hortherm.spice
* KLU for the ~3,000 transistors of the counter (eight times faster here); the counter's count and
* the mean supply current need no more than the default tolerance. The step stays under 0.5 ns: at
* 2 to 5 ns steps the kit's flip-flops flipped with no clock edge (docs/failures.md).
.options klu reltol=1e-3
VDD VDD 0 PWL(0 0 1u {vdd})
Vref clk_ref 0 PULSE(0 {vdd} 0.5u 1n 1n 0.499u 1u)
Vrst rst_n 0 PWL(0 0 2u 0 2.001u {vdd})
Vst start 0 PWL(0 0 3.6u 0 3.601u {vdd} 4.4u {vdd} 4.401u 0)
* k = 4: a window of 16 reference cycles
Vk3 k3 0 0
Vk2 k2 VDD 0
Vk1 k1 0 0
Vk0 k0 0 0
Vt6 t6 VDD 0
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Xdut VDD 0 clk_ref rst_n start k3 k2 k1 k0 t6 t5 t4 t3 t2 t1 t0 c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 busy done fault hortherm
.control
save v(xdut.clk_ring) v(done) v(fault) v(busy) v(VDD) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12) v(c13) v(c14) v(c15) v(c16) v(c17) v(c18) v(c19)
tran 5n 25u 0 0.5n
let vh = v(VDD)[length(v(VDD)) - 1]
set wr_singlescale
set wr_vecnames
wrdata system.dat v(xdut.clk_ring) v(done) v(fault) v(VDD)
meas tran b0 find v(c0) at=24.8u
meas tran b1 find v(c1) at=24.8u
meas tran b2 find v(c2) at=24.8u
meas tran b3 find v(c3) at=24.8u
meas tran b4 find v(c4) at=24.8u
meas tran b5 find v(c5) at=24.8u
meas tran b6 find v(c6) at=24.8u
meas tran b7 find v(c7) at=24.8u
meas tran b8 find v(c8) at=24.8u
meas tran b9 find v(c9) at=24.8u
meas tran b10 find v(c10) at=24.8u
meas tran b11 find v(c11) at=24.8u
meas tran b12 find v(c12) at=24.8u
meas tran b13 find v(c13) at=24.8u
meas tran b14 find v(c14) at=24.8u
meas tran b15 find v(c15) at=24.8u
meas tran b16 find v(c16) at=24.8u
meas tran b17 find v(c17) at=24.8u
meas tran b18 find v(c18) at=24.8u
meas tran b19 find v(c19) at=24.8u
let cnt = 0
let cnt = cnt + 1 * (b0 gt vh / 2)
let cnt = cnt + 2 * (b1 gt vh / 2)
let cnt = cnt + 4 * (b2 gt vh / 2)
let cnt = cnt + 8 * (b3 gt vh / 2)
let cnt = cnt + 16 * (b4 gt vh / 2)
let cnt = cnt + 32 * (b5 gt vh / 2)
let cnt = cnt + 64 * (b6 gt vh / 2)
let cnt = cnt + 128 * (b7 gt vh / 2)
let cnt = cnt + 256 * (b8 gt vh / 2)
let cnt = cnt + 512 * (b9 gt vh / 2)
let cnt = cnt + 1024 * (b10 gt vh / 2)
let cnt = cnt + 2048 * (b11 gt vh / 2)
let cnt = cnt + 4096 * (b12 gt vh / 2)
let cnt = cnt + 8192 * (b13 gt vh / 2)
let cnt = cnt + 16384 * (b14 gt vh / 2)
let cnt = cnt + 32768 * (b15 gt vh / 2)
let cnt = cnt + 65536 * (b16 gt vh / 2)
let cnt = cnt + 131072 * (b17 gt vh / 2)
let cnt = cnt + 262144 * (b18 gt vh / 2)
let cnt = cnt + 524288 * (b19 gt vh / 2)
echo "count = $&cnt"
meas tran done_end find v(done) at=24.8u
meas tran fault_end find v(fault) at=24.8u
.endc
.end
