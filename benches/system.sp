System count bench
.include cells/hortherm.spice
.include benches/lib/conversion.sp
.include benches/cosim/ht_counter_cosim.sp

* power-up ramp, then one k = 2 conversion from reset at 4 us
VDD VDD 0 PWL(0 0 1u {vdd})
Xstim VDD clk_ref rst_n start k3 k2 k1 k0 t6 t5 t4 t3 t2 t1 t0 ht_stim k=2 code=64 t_rst=4u

* analog core on transistors, counter co-simulated
Xcore VDD 0 t6 t5 t4 t3 t2 t1 t0 clk_ring en ht_core
Vauto auto_pd 0 0
Xcnt VDD 0 clk_ref rst_n start auto_pd k3 k2 k1 k0 clk_ring c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6
+ c5 c4 c3 c2 c1 c0 busy done fault en ht_counter_cosim
Xrd c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 VDD cnt ht_count

* the window runs 7.5 to 11.5 us and done rises near 15.5 us; the post script counts clk_ring's
* edges in the window from the waveform
.control
save v(clk_ring) v(clk_ref) v(start) v(k3) v(k2) v(k1) v(k0) v(done) v(fault) v(VDD) v(cnt)
tran 5n 17u
set wr_singlescale
set wr_vecnames
wrdata system.dat v(clk_ring) v(clk_ref) v(start) v(k3) v(k2) v(k1) v(k0) v(done) v(fault) v(VDD)
meas tran count find v(cnt) at=16.8u
rusage all
.endc
.end
