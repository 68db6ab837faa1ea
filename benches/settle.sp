hortherm settle bench: reference, replica loop and ring after a 1 us power-up ramp, code 64
* ht_core from a 0 -> vdd ramp of 1 us at trim code 64. The run writes Iref (a copy of the nbias unit
* with its drain at 0.6 V), the swing VDD - vrep, vrep - vswref and the ring's outputs to settle.dat;
* benches/settle_post.py finds when each last leaves its band (Iref 1 %, swing 1 %, ring period
* 0.25 %, from the mean of the last 5 us) and prints t_settle_us, the latest of the three, from the
* start of the ramp. It also prints |vrep - vswref| after settling in mV (finding DR1).
.include cells/hortherm.spice
VDD VDD 0 PWL(0 0 1u {vdd})
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 0
Vt6 t6 VDD 0
Xdut VDD 0 t6 t5 t4 t3 t2 t1 t0 clk VDD ht_core
Cclk clk 0 15f
Vsi si 0 0.6
XMsi si xdut.nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
save i(Vsi) v(VDD) v(xdut.vrep) v(xdut.vswref) v(xdut.ringp) v(xdut.ringn)
tran 5n 40u uic
set wr_singlescale
set wr_vecnames
wrdata settle.dat i(Vsi) v(VDD) v(xdut.vrep) v(xdut.vswref) v(xdut.ringp) v(xdut.ringn)
let np = length(v(VDD))
echo "settle_points = $&np"
rusage all
.endc
.end
