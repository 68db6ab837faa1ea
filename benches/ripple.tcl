# Ripple bench

source [file join [file dirname [info script]] lib ring.tcl]
set vdd  [ring::env SIGNOFF_VDD]
set temp [ring::env SIGNOFF_TEMP]
set curve [ring::curve]
set jobs 5
if {[info exists ::env(RIPPLE_JOBS)]} { set jobs $::env(RIPPLE_JOBS) }
set hd [file join [ring::env PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set f_rip 50.0e6
# Read the rippled ring over at least four periods of its beat with the ripple, between 16 and
# 40 us: near a lock the beat outlasts a 20 us window. The clean ring has no beat, so 3 us of it is
# enough.
set window_min 16e-6
set window_max 40e-6
set beats 4
set window_clean 3e-6

source [file join [file dirname [info script]] lib ripple.tcl]

set r [ring::trim $vdd]
set code [dict get $r code]
set f0 [ring::curve_f $curve $temp]
set fexp [expr {0.85 * $f0}]
set slope [ring::slope $curve $temp]

# The trimmed code's clean run at the corner's temperature, then the codes nearest the lock: the
# ring's frequency at other codes scales as at 27 C, by the DAC's step there from the trim's reads.
set ncyc [dict create 0 [expr {int($window_clean * $f0)}]]
set probe [ring::ngspice ripple [body $code [dict get $ncyc 0] $fexp 0 1 c${code}r0] {fr ta tb}]
set fc [dict get $probe fr]
set n [expr {max(1, round($f_rip / $fc))}]
set f_lock [expr {$f_rip / $n}]
set f_trim [ring::f_code $code $vdd]
set want [expr {$f_trim * $f_lock / $fc}]
# the DAC's local step at 27 C, from the trim search's read nearest the trimmed code
set near ""
foreach c [dict keys $ring::freqs] {
    if {$c != $code && ($near eq "" || abs($c - $code) < abs($near - $code))} { set near $c }
}
set step [expr {([dict get $ring::freqs $near] - $f_trim) / ($near - $code)}]
set c_lock [expr {$code + ($want - $f_trim) / $step}]
# Run the trimmed code and the two codes either side of the nearest integer ratio of 50 MHz, where
# the ripple can pull the ring.
set cases [list $code]
foreach c [list [expr {int(floor($c_lock))}] [expr {int(floor($c_lock)) + 1}]] {
    set c [expr {min(127, max(0, $c))}]
    if {[lsearch $cases $c] < 0} { lappend cases $c }
}
ring::say [format "trimmed code %d at %g C: %.6g Hz; lock %d:1 at %.6g Hz near code %.2f; codes %s" \
    $code $temp $fc $n $f_lock $c_lock $cases]

# Size each code's rippled window from its beat, its frequency scaled from the trimmed code's by the
# DAC's step
set rip_cycles [dict create]
foreach c $cases {
    set f_c [expr {$fc * (1.0 + ($c - $code) * $step / $f_trim)}]
    set beat [expr {abs($n * $f_c - $f_rip)}]
    set w $window_max
    if {$beat > 0} { set w [expr {min($window_max, max($window_min, $beats / $beat))}] }
    dict set rip_cycles $c [expr {int($w * $fc)}]
    ring::say [format "code %d: beat about %.3g kHz, rippled window %.1f us" $c [expr {$beat / 1e3}] [expr {$w * 1e6}]]
}

# Every other run at once (RIPPLE_JOBS at a time): each code with ripple, and clean.
set decks {}
set runs {}
foreach c $cases {
    set flop [expr {$c == $code}]
    foreach rip {1 0} {
        if {$flop && !$rip} continue
        set tag "c${c}r$rip"
        set cyc [expr {$rip ? [dict get $rip_cycles $c] : [dict get $ncyc 0]}]
        lappend decks [ring::deck ripple [body $c $cyc $fexp $rip $flop $tag]]
        lappend runs [list $c $rip $flop $tag $cyc]
    }
}
set res [dict create]
set e [edges c${code}r0 [dict get $probe ta] [dict get $probe tb]]
dict set res $code 0 [list $fc [expr {$e - [dict get $ncyc 0]}]]
ring::say [format "code %d ripple 0: %d cycles, f=%.7g Hz, clk_ring edges %d" $code [dict get $ncyc 0] $fc $e]
foreach run $runs out [ring::run_decks $decks $jobs] {
    lassign $run c rip flop tag cyc
    set d [ring::parse $out {fr ta tb}]
    set e $cyc
    if {$flop} { set e [edges $tag [dict get $d ta] [dict get $d tb]] }
    dict set res $c $rip [list [dict get $d fr] [expr {$e - $cyc}]]
    ring::say [format "code %d ripple %d: %d cycles, f=%.7g Hz, clk_ring edges %d" $c $rip $cyc [dict get $d fr] $e]
}

set worst 0.0
set worst_code $code
set worst_extra 0
foreach c $cases {
    lassign [dict get $res $c 0] fcl dcl
    lassign [dict get $res $c 1] frp drp
    set shift [expr {abs($frp / $fcl - 1.0)}]
    set extra [expr {max(abs($drp), abs($dcl))}]
    if {$extra > 2} { set shift [expr {max($shift, $extra / double([dict get $rip_cycles $c]))}] }
    ring::say [format "code %d (%.4f of %d:1): shift %.4f %% = %.3f C, extra edges %d" \
        $c [expr {$n * $fcl / $f_rip}] $n [expr {100 * $shift}] [expr {$shift / $slope}] $extra]
    if {$shift > $worst} { set worst $shift; set worst_code $c }
    set worst_extra [expr {max($worst_extra, $extra)}]
}
ring::figure shift_c [expr {$worst / $slope}]
ring::figure shift_pct [expr {100.0 * $worst}]
ring::figure code_worst $worst_code
ring::figure ratio $n
ring::figure slope_pct [expr {100.0 * $slope}]
ring::figure extra_edges $worst_extra
