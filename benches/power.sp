hortherm power bench: active power of the analog blocks and the counter during a k = 4 conversion
* ht_core (analog, transistors) and ht_counter (sky130_fd_sc_hd cells, transistors) wired as in
* hortherm, each on its own supply source so that the counter's share shows (finding DR7); trim code
* 64. From the operating point: reset released at 1.2 us (2.5 us in the reference domain), start
* sampled at 3.5 us, so the window runs from 4.5 us to 20.5 us. p_active_uw is the mean total supply power over the window.
.include cells/hortherm.spice
* KLU for the ~3,000 transistors of the counter (eight times faster here); the counter's count and
* the mean supply current need no more than the default tolerance. The step stays under 0.5 ns: at
* 2 to 5 ns steps the kit's flip-flops flipped with no clock edge (docs/failures.md).
.options klu reltol=1e-3
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vdd}
Vref clk_ref 0 PULSE(0 {vdd} 0.5u 1n 1n 0.499u 1u)
Vrst rst_n 0 PWL(0 0 1.2u 0 1.201u {vdd})
Vst start 0 PWL(0 0 3.2u 0 3.201u {vdd} 4.2u {vdd} 4.201u 0)
Vk3 k3 0 0
Vk2 k2 VDDD 0
Vk1 k1 0 0
Vk0 k0 0 0
Vt6 t6 VDDA 0
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Xcore VDDA 0 t6 t5 t4 t3 t2 t1 t0 clk_ring ht_core
Xcnt VDDD 0 clk_ref rst_n start k3 k2 k1 k0 clk_ring c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 busy done fault ht_counter
Ikick 0 xcore.ringp PULSE(0 2u 0 1n 1n 20n 1)
.control
save i(VDDA) i(VDDD) v(done)
tran 5n 21u 0 0.5n
meas tran ia avg i(VDDA) from=4.5u to=20.5u
meas tran id avg i(VDDD) from=4.5u to=20.5u
let vh = @vdda[dc]
let p = -(ia + id) * vh * 1e6
let ia_ua = -ia * 1e6
let id_ua = -id * 1e6
echo "p_active_uw = $&p"
echo "i_analog_ua = $&ia_ua"
echo "i_counter_ua = $&id_ua"
.endc
.end
