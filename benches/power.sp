hortherm power bench: active power of the analog blocks and the counter during a k = 0 conversion
* ht_core and ht_counter both on transistors (the counter as its gate netlist of sky130_fd_sc_hd
* cells), each on its own supply source so that the counter's share shows (finding DR7); trim code 64.
* From the operating point: reset released at once (1 ns), so the window runs from 3.5 us to 4.5 us (k = 0,
* the shortest conversion, whose window's ends weigh most). p_active_uw is the mean total supply
* power over the window. The kit's flip-flops clocked from the ring need method = gear and
* reltol = 1e-4 (design review, SR8), and a 0.5 ns step (at 1 ns the counter drew 19 % more); KLU
* for the counter's transistors.
.include cells/hortherm.spice
.include benches/lib/conversion.sp
.options klu method=gear reltol=1e-4
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vdd}
Xstim VDDD clk_ref rst_n start k3 k2 k1 k0 t6 t5 t4 t3 t2 t1 t0 ht_stim k=0 code=64 t_rst=1n
Xcore VDDA 0 t6 t5 t4 t3 t2 t1 t0 clk_ring ht_core
Xcnt VDDD 0 clk_ref rst_n start k3 k2 k1 k0 clk_ring c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8
+ c7 c6 c5 c4 c3 c2 c1 c0 busy done fault ht_counter
Ikick 0 xcore.ringp PULSE(0 2u 0 1n 1n 20n 1)
.control
save i(VDDA) i(VDDD) v(busy)
tran 5n 4.6u 0 0.5n
meas tran ia avg i(VDDA) from=3.5u to=4.5u
meas tran id avg i(VDDD) from=3.5u to=4.5u
meas tran busy_v find v(busy) at=4.5u
let vh = @vdda[dc]
let p = -(ia + id) * vh * 1e6
let ia_ua = -ia * 1e6
let id_ua = -id * 1e6
let busy_ok = busy_v gt vh / 2
echo "p_active_uw = $&p"
echo "i_analog_ua = $&ia_ua"
echo "i_counter_ua = $&id_ua"
echo "busy_in_window = $&busy_ok"
.endc
.end
