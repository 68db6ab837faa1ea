# lockrange bench (finding DR5; the datasheet's ripple curve), outside CI: `make lockrange`.
# At the corner's supply and 27 C: the trim search's reads plus codes 0 and 127, then for each integer
# ratio n = 4, 5, 6 of the 50 MHz ripple the five codes around the one that puts the ring at 50/n MHz
# (interpolated between those reads, all at 27 C), each run clean and rippled as the ripple bench
# runs them (benches/lib/ripple.tcl). Writes lockrange.csv (n, code, clean frequency, detuning from
# the lock, signed shift in % and C) into the run's folder and prints the worst shift near each ratio.
# LOCKRANGE_JOBS (default 2) runs that many ngspice runs at once.
source [file join [file dirname [info script]] lib ring.tcl]
set vdd  [ring::env SIGNOFF_VDD]
set temp [ring::env SIGNOFF_TEMP]
if {$temp != 27} { error "lockrange: the codes come from the 27 C reads; run it at a 27 C corner, not $temp C" }
set curve [ring::curve]
set jobs 2
if {[info exists ::env(LOCKRANGE_JOBS)]} { set jobs $::env(LOCKRANGE_JOBS) }
set hd [file join [ring::env PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set f_rip 50.0e6
set window 40e-6
set window_clean 10e-6
source [file join [file dirname [info script]] lib ripple.tcl]

ring::trim $vdd
ring::f_code 0 $vdd
ring::f_code 127 $vdd
set codes [lsort -integer [dict keys $ring::freqs]]
set fs {}
foreach c $codes { lappend fs [dict get $ring::freqs $c] }
set slope [ring::slope $curve $temp]

set decks {}
set runs {}
foreach n {4 5 6} {
    set f_lock [expr {$f_rip / $n}]
    set c_lock [ring::interp $fs $codes $f_lock "frequency at 27 C (Hz)"]
    set c0 [expr {int(round($c_lock))}]
    ring::say [format "%d:1 at %.6g Hz near code %.2f" $n $f_lock $c_lock]
    for {set c [expr {$c0 - 2}]} {$c <= $c0 + 2} {incr c} {
        if {$c < 0 || $c > 127} continue
        foreach rip {0 1} {
            set ncyc [expr {int(($rip ? $window : $window_clean) * $f_lock)}]
            lappend decks [ring::deck lock [body $c $ncyc [expr {0.85 * $f_lock}] $rip 0 "n${n}c${c}r$rip"]]
            lappend runs [list $n $c $rip]
        }
    }
}
set res [dict create]
foreach run $runs out [ring::run_decks $decks $jobs] {
    lassign $run n c rip
    dict set res $n $c $rip [dict get [ring::parse $out {fr}] fr]
}

set fh [open [file join [ring::env SIGNOFF_DIR] lockrange.csv] w]
puts $fh "ratio,code,f_clean_hz,detuning_pct,shift_pct,shift_c"
dict for {n byc} $res {
    set worst 0.0
    dict for {c d} $byc {
        set fcl [dict get $d 0]
        set frp [dict get $d 1]
        set detune [expr {100.0 * ($n * $fcl / $f_rip - 1.0)}]
        set shift [expr {$frp / $fcl - 1.0}]
        puts $fh [format "%d,%d,%.1f,%+.4f,%+.4f,%+.3f" $n $c $fcl $detune [expr {100.0 * $shift}] [expr {$shift / $slope}]]
        ring::say [format "%d:1 code %d: detuning %+.3f %%, shift %+.4f %% = %+.3f C" $n $c $detune [expr {100.0 * $shift}] [expr {$shift / $slope}]]
        set worst [expr {max($worst, abs($shift / $slope))}]
    }
    ring::figure worst_shift_c_n$n $worst
}
close $fh
ring::figure slope_pct [expr {100.0 * $slope}]
