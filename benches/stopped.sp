hortherm stopped bench: the whole circuit with its ring held stopped, one k = 4 conversion (finding DR6)
* As the system bench, but vbn is pulled to ground, so the ring's tails carry no current and clk_ring
* never moves. The reference domain must end the conversion 2^k + 8 reference cycles after the window
* opened with done and fault high (the firmware reads a fault as hot, never as cold): fault_stopped
* and done_stopped print 1 when they are high at 31.8 us.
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
Rstop xdut.xcore.vbn 0 1
Xdut VDD 0 clk_ref rst_n start k3 k2 k1 k0 t6 t5 t4 t3 t2 t1 t0 c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 busy done fault hortherm
.control
save v(done) v(fault) v(VDD)
tran 5n 32u 0 0.5n
let vh = v(VDD)[length(v(VDD)) - 1]
meas tran done_v find v(done) at=31.8u
meas tran fault_v find v(fault) at=31.8u
let fs = fault_v gt vh / 2
let ds = done_v gt vh / 2
echo "fault_stopped = $&fs"
echo "done_stopped = $&ds"
.endc
.end
