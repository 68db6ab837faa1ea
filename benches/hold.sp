hortherm hold bench: ht_iref alone, disturbed at its operating point
* ht_iref with vpb held at VDD - 0.95 V, where the DAC's input holds it. A 200 nA, 100 ns pulse into
* ng at 1 us disturbs the core. A start-up branch that has let go leaves the core to return to its
* operating point; one that still pulls on pg makes a second loop round the core, which grows into a
* limit cycle over several microseconds. Judged over 10 to 20 us: nbias's swing against its mean (%),
* and s's highest level.
Xdut VDD 0 nbias vswref vpb VDD ht_iref
VDD VDD 0 {vdd}
Vpb VDD vpb 0.95
Ikick 0 xdut.ng PULSE(0 200n 1u 1n 1n 100n 1)
.control
save v(nbias) v(xdut.s)
op
let s_op = v(xdut.s)
echo "s_op_v = $&s_op"
tran 5n 20u
meas tran nb_max max v(nbias) from=10u to=20u
meas tran nb_min min v(nbias) from=10u to=20u
meas tran nb_avg avg v(nbias) from=10u to=20u
meas tran s_max max v(xdut.s) from=10u to=20u
let swing_pct = 100 * (nb_max - nb_min) / nb_avg
echo "nbias_swing_pct = $&swing_pct"
echo "nbias_mean_v = $&nb_avg"
echo "s_max_v = $&s_max"
rusage all
.endc
.end
