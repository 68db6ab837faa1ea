# ripple.tcl (library): the ripple runs' supply, deck body and clk_ring edge count, shared by the
# ripple and lockrange benches. The caller sets the globals vdd, temp and hd (the kit's standard-cell
# SPICE) and sources benches/lib/ring.tcl first.

# The supply: 100 mVpp square at 50 MHz with 1 ns edges, or the same edges at zero amplitude. The
# clean run keeps the edges and the 1 ns step so that its time points fall as the rippled run's; at a
# 5 ns step on a plain supply the step alone read about 0.6 %.
proc supply {ripple} {
    global vdd
    set a [expr {$ripple ? 0.05 : 0.0}]
    return "VDD VDD 0 PULSE([expr {$vdd - $a}] [expr {$vdd + $a}] 0 1n 1n 9n 20n)"
}

# One run's deck body: ncyc ring cycles from the first crossing after the settle, at code; with flop
# the counter's first flop loads clk_ring and clk_ring is written to clk.TAG.dat.
proc body {code ncyc fexp ripple flop tag} {
    global temp hd
    # under ripple the operating point is taken at the trough (the pulse's first value), and the bias
    # chain takes ~3 us to recover (a window from 1 us read 0.8 % low at ss); a PWL that starts at the
    # mean and repeats steps to 0 V at one of its repeats in ngspice 45
    set settle [expr {$ring::settle + ($ripple ? 3.5e-6 : 0.0)}]
    set td [expr {$settle * 1e6}]
    set tstop [expr {$settle + ($ncyc + 4) / $fexp}]
    set n2 [expr {2 * $ncyc + 1}]
    if {$flop} {
        set load "* the counter's first flop, as a toggle (D = Q_N), and the rest of its clock load
Xff clk qn VDD 0 0 VDD VDD q qn sky130_fd_sc_hd__dfrbp_1
Cclk clk 0 10f"
        set dump "set wr_singlescale\nwrdata [file join [ring::env SIGNOFF_DIR] clk.$tag.dat] v(clk)"
    } else {
        set load "* the counter's clock pins\nCclk clk 0 15f"
        set dump ""
    }
    return ".include $hd
.temp $temp
[supply $ripple]
[ring::trim_sources $code]
Xdut VDD 0 t6 t5 t4 t3 t2 t1 t0 clk VDD ht_core
$load
Ikick 0 xdut.ringp PULSE(0 2u 0 1n 1n 20n 1)
.control
save v(xdut.ringp) v(xdut.ringn) [expr {$flop ? "v(clk)" : ""}]
tran 5n [format %.4gu [expr {$tstop * 1e6}]] 0 1n
meas tran ta when v(xdut.ringp)=v(xdut.ringn) td=${td}u cross=1
meas tran tb when v(xdut.ringp)=v(xdut.ringn) td=${td}u cross=$n2
let fr = $ncyc / (tb - ta)
echo \"fr = \$&fr\"
echo \"ta = \$&ta\"
echo \"tb = \$&tb\"
$dump
rusage all
.endc"
}

# clk_ring's rising crossings of VDD/2 between ta and tb in a run's clk.TAG.dat.
proc edges {tag ta tb} {
    global vdd
    set rises 0
    set prev ""
    set fh [open [file join [ring::env SIGNOFF_DIR] clk.$tag.dat]]
    while {[gets $fh line] >= 0} {
        lassign $line t v
        if {![string is double -strict $t] || ![string is double -strict $v]} continue
        if {$prev ne "" && $prev < $vdd / 2 && $v >= $vdd / 2 && $t >= $ta && $t < $tb} { incr rises }
        set prev $v
    }
    close $fh
    return $rises
}
