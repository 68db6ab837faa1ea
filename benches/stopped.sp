Stopped ring bench
.include cells/hortherm.spice
.include benches/lib/conversion.sp
.include benches/cosim/ht_counter_cosim.sp

* power-up ramp, then one k = 2 conversion from reset at 4 us
VDD VDD 0 PWL(0 0 1u {vdd})
Xstim VDD clk_ref rst_n start k3 k2 k1 k0 t6 t5 t4 t3 t2 t1 t0 ht_stim k=2 code=64 t_rst=4u

* analog core with its tails cut, so clk_ring never moves; counter co-simulated
Xcore VDD 0 t6 t5 t4 t3 t2 t1 t0 clk_ring en ht_core
Rstop xcore.vbn 0 1
Vauto auto_pd 0 0
Xcnt VDD 0 clk_ref rst_n start auto_pd k3 k2 k1 k0 clk_ring c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6
+ c5 c4 c3 c2 c1 c0 busy done fault en ht_counter_cosim

* the time-out ends the conversion 2^k + 8 reference cycles after the window opens at 7.5 us
.control
save v(done) v(fault) v(VDD)
tran 5n 22u
let vh = v(VDD)[length(v(VDD)) - 1]
meas tran done_v find v(done) at=21.8u
meas tran fault_v find v(fault) at=21.8u
let fs = fault_v gt vh / 2
let ds = done_v gt vh / 2
echo "fault_stopped = $&fs"
echo "done_stopped = $&ds"
rusage all
.endc
.end
