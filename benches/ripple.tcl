# ripple bench (specification row 5): the trim search at 27 C and the corner's supply, then the
# trimmed ring at the corner's temperature for about 40 us with and without a 100 mVpp, 50 MHz
# square ripple with 1 ns edges on VDD. The mean frequency is taken over the same number of ring
# cycles in both runs, from interpolated crossings (finding DR5: 50 MHz is five times the trimmed
# ring, and near the lock the beat outlasts a 20 us window). At tt it also runs the codes +-1 and +-2
# around the trimmed one (0.5 % and 1.1 % off the 5:1 lock) and a second ripple phase; the worst shift
# is printed, turned into C with the nominal curve's slope at the corner's temperature (DR4).
#
# In the trimmed code's runs at every corner the counter's first flop (sky130_fd_sc_hd__dfrbp_1 as a
# toggle, as ht_counter's bit 0) loads clk_ring, and clk_ring's rising crossings of VDD/2 (what clocks
# a flop, runt pulses included) are counted over the window against the ring's cycles: a ripple edge
# that puts a second pulse on clk_ring through the converter adds counts that the ring's own frequency
# does not show. A count off by more than two (the window's ends) is turned into a shift too, so the
# row fails on it. The flop's own Q is not counted: in ngspice its latches flipped with no clock edge
# when driven from the converter in this circuit (doc/failures.md).
# Prints shift_c (C, worst case), shift_pct, slope_pct and extra_edges (worst |edges - cycles|).
source [file join [file dirname [info script]] lib ring.tcl]
set vdd  [ring::env SIGNOFF_VDD]
set temp [ring::env SIGNOFF_TEMP]
set corner [ring::env SIGNOFF_CORNER]
set curve [ring::curve]
set hd [file join [ring::env PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set window 40e-6

# One run: ncyc ring cycles from the first crossing after the settle; ripple on or off, with a phase.
proc run {code ncyc fexp ripple phase_ns flop} {
    global vdd temp hd
    set td [expr {$ring::settle * 1e6}]
    set tstop [expr {$ring::settle + ($ncyc + 4) / $fexp}]
    set n2 [expr {2 * $ncyc + 1}]
    if {$ripple} {
        set lo [expr {$vdd - 0.05}]
        set hi [expr {$vdd + 0.05}]
        set src "VDD VDD 0 PULSE($lo $hi ${phase_ns}n 1n 1n 9n 20n)"
    } else {
        set src "VDD VDD 0 $vdd"
    }
    set body ".include $hd
.temp $temp
$src
[ring::trim_sources $code $vdd]
Xdut VDD 0 t6 t5 t4 t3 t2 t1 t0 clk ht_core
[expr {$flop ? "* the counter's first flop, as a toggle (D = Q_N), and the rest of its clock load\nXff clk qn VDD 0 0 VDD VDD q qn sky130_fd_sc_hd__dfrbp_1\nCclk clk 0 10f" : "* the counter's clock pins\nCclk clk 0 15f"}]
Ikick 0 xdut.ringp PULSE(0 2u 0 1n 1n 20n 1)
.control
save v(xdut.ringp) v(xdut.ringn) [expr {$flop ? "v(clk)" : ""}]
tran 5n [format %.4gu [expr {$tstop * 1e6}]]
meas tran ta when v(xdut.ringp)=v(xdut.ringn) td=${td}u cross=1
meas tran tb when v(xdut.ringp)=v(xdut.ringn) td=${td}u cross=$n2
let fr = $ncyc / (tb - ta)
echo \"fr = \$&fr\"
echo \"ta = \$&ta\"
echo \"tb = \$&tb\"
[expr {$flop ? "set wr_singlescale\nwrdata [file join [ring::env SIGNOFF_DIR] clk.dat] v(clk)" : ""}]
.endc"
    set r [ring::ngspice ripple $body {fr ta tb}]
    set f [dict get $r fr]
    if {!$flop} {
        ring::say [format "code %d ripple %d phase %g ns: %d cycles, f=%.7g Hz" $code $ripple $phase_ns $ncyc $f]
        return [list $f $ncyc]
    }
    # clk_ring's rising crossings of VDD/2 in the window, one a ring cycle
    set ta [dict get $r ta]
    set tb [dict get $r tb]
    set rises 0
    set prev ""
    set fh [open [file join [ring::env SIGNOFF_DIR] clk.dat]]
    while {[gets $fh line] >= 0} {
        lassign $line t v
        if {![string is double -strict $t] || ![string is double -strict $v]} continue
        if {$prev ne "" && $prev < $vdd / 2 && $v >= $vdd / 2 && $t >= $ta && $t < $tb} { incr rises }
        set prev $v
    }
    close $fh
    set tg $rises
    ring::say [format "code %d ripple %d phase %g ns: %d cycles, f=%.7g Hz, clk_ring edges %d" \
        $code $ripple $phase_ns $ncyc $f $tg]
    return [list $f $tg]
}

set code [dict get [ring::trim $vdd] code]
set cases [list [list $code 0]]
if {$corner eq "tt"} {
    foreach d {-2 -1 1 2} { lappend cases [list [expr {$code + $d}] 0] }
    lappend cases [list $code 5]
}
set slope [ring::slope $curve $temp]
set worst 0.0
set worst_extra 0
foreach c $cases {
    lassign $c cd phase
    # the nominal curve at this temperature sets the cycle count for about 40 us (the trimmed ring
    # is within a few % of it); both runs time the same count
    set f0 [ring::curve_f $curve $temp]
    set ncyc [expr {int($window * $f0)}]
    # the edge count rides on the trimmed code's runs at every corner; the other cases read the ring's
    # frequency alone
    set flop [expr {$cd == $code && $phase == 0}]
    lassign [run $cd $ncyc [expr {0.85 * $f0}] 0 0 $flop] fc tc
    lassign [run $cd $ncyc [expr {0.85 * $f0}] 1 $phase $flop] fr tr
    set shift [expr {abs($fr / $fc - 1.0)}]
    # edges beyond the ring's cycles (two of slack for the window's ends) count as extra cycles
    set extra [expr {max(abs($tr - $ncyc), abs($tc - $ncyc))}]
    if {$extra > 2} {
        set shift [expr {max($shift, $extra / double($ncyc))}]
    }
    ring::say [format "case code %d phase %g: shift %.4f %% = %.3f C, extra edges %.2f" \
        $cd $phase [expr {100 * $shift}] [expr {$shift / $slope}] $extra]
    set worst [expr {max($worst, $shift)}]
    set worst_extra [expr {max($worst_extra, $extra)}]
}
ring::figure shift_c [expr {$worst / $slope}]
ring::figure shift_pct [expr {100.0 * $worst}]
ring::figure slope_pct [expr {100.0 * $slope}]
ring::figure extra_edges $worst_extra
