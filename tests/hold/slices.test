# Frequency slice tests

package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches lib ring.tcl]
puts "slice tests: clocks with known frequencies through ring::slices and ring::spread_pct"

# Rising edges of a clock: f1 until t_step, f2 after it, from t = 0 to t_end
proc clock_edges {f1 f2 t_step t_end {phase 0.3e-9}} {
    set edges {}
    set t $phase
    while {$t < $t_end} {
        lappend edges $t
        set t [expr {$t + 1.0 / ($t < $t_step ? $f1 : $f2)}]
    }
    return $edges
}

test steady {a steady 10 MHz clock reads 10 MHz in every slice and no spread} -body {
    set fs [ring::slices [clock_edges 10e6 10e6 1 20e-6] 10e-6 1e-6 10]
    list [llength $fs] [expr {abs([lindex $fs 0] / 10e6 - 1) < 1e-9}] [expr {[ring::spread_pct $fs] < 1e-6}]
} -result {10 1 1}

test step-up {a 1 % step up at 15 us reads a 1 % spread} -body {
    set fs [ring::slices [clock_edges 10e6 10.1e6 15e-6 20e-6] 10e-6 1e-6 10]
    format %.3f [ring::spread_pct $fs]
} -result 0.995

test step-down {the same step down reads the same spread} -body {
    set fs [ring::slices [clock_edges 10.1e6 10e6 15e-6 20e-6] 10e-6 1e-6 10]
    format %.3f [ring::spread_pct $fs]
} -result 0.995

test twice {a 2 % step reads twice the spread, not the same} -body {
    set fs [ring::slices [clock_edges 10e6 10.2e6 15e-6 20e-6] 10e-6 1e-6 10]
    format %.2f [ring::spread_pct $fs]
} -result 1.98

test slow-clock {a slice with fewer than three edges fails} -body {
    ring::slices [clock_edges 1.5e6 1.5e6 1 20e-6] 10e-6 1e-6 10
} -returnCodes error -match glob -result {*ring edges in the slice*}

test run-too-short {edges that end before the last slice fail} -body {
    ring::slices [clock_edges 10e6 10e6 1 18e-6] 10e-6 1e-6 10
} -returnCodes error -match glob -result {*ring edges in the slice from 18*}

test one-frequency {a spread of one frequency fails} -body {
    ring::spread_pct {10e6}
} -returnCodes error -match glob -result {*two frequencies*}

set failed $::tcltest::numTests(Failed)
cleanupTests
puts "failures = $failed"
exit [expr {$failed > 0}]
