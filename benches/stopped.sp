hortherm stopped bench: the whole circuit with its ring held stopped, one k = 2 conversion (DR6)
* As the system bench (ht_core on transistors, ht_counter co-simulated), but vbn is pulled to ground,
* so the ring's tails carry no current and clk_ring never moves. The reference domain must end the
* conversion 2^k + 8 reference cycles after the window opened (7.5 us + 12 us) with done and fault
* high: the firmware reads a fault as hot, never as cold. fault_stopped and done_stopped print 1 when
* they are high at 21.8 us.
.include cells/hortherm.spice
.include benches/lib/conversion.sp
.include benches/cosim/ht_counter_cosim.sp
VDD VDD 0 PWL(0 0 1u {vdd})
Xstim VDD clk_ref rst_n start k3 k2 k1 k0 t6 t5 t4 t3 t2 t1 t0 ht_stim k=2 code=64 t_rst=4u
Xcore VDD 0 t6 t5 t4 t3 t2 t1 t0 clk_ring ht_core
Rstop xcore.vbn 0 1
Xcnt VDD 0 clk_ref rst_n start k3 k2 k1 k0 clk_ring c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6
+ c5 c4 c3 c2 c1 c0 busy done fault ht_counter_cosim
.control
save v(done) v(fault) v(busy) v(VDD) v(clk_ring)
tran 5n 22u 0 0.5n
let vh = v(VDD)[length(v(VDD)) - 1]
meas tran busy_v find v(busy) at=12u
meas tran done_v find v(done) at=21.8u
meas tran fault_v find v(fault) at=21.8u
meas tran ring_max max v(clk_ring) from=7.5u to=19.5u
meas tran ring_min min v(clk_ring) from=7.5u to=19.5u
let fs = fault_v gt vh / 2
let ds = done_v gt vh / 2
let bs = busy_v gt vh / 2
echo "busy_during = $&bs"
echo "fault_stopped = $&fs"
echo "done_stopped = $&ds"
.endc
.end
