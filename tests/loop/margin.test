# Loop margin tests

package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches lib margin.tcl]
source [file join $root benches lib ring.tcl]
set work [file join $root build tests loop]
file mkdir $work

# A loop with a known return ratio: a gain of -a with poles p1 and p2 drives node `drive` through ro;
# the load rl || cl hangs on `load`, which the gain senses, so T = a/((1+s/p1)(1+s/p2)) * zl/(ro + zl)
proc loop_deck {name a {p1 1e4}} {
    global work
    set deck [file join $work $name.sp]
    set fh [open $deck w]
    puts $fh "* loop with a known return ratio
Ein g1 0 load 0 [expr {-$a}]
R1 g1 n1 1k
C1 n1 0 [expr {1.0 / (2 * acos(-1) * 1e3 * $p1)}]
E2 g2 0 n1 0 1
R2 g2 n2 1k
C2 n2 0 159.155p
E3 g3 0 n2 0 1
Ro g3 drive 10k
Vz load drive dc 0 ac 0
Iz 0 load dc 0 ac 0
Rl load 0 20k
Cl load 0 1p
.control
[margin::control drive load known]
.endc
.end"
    close $fh
    set out [file join $work $name.log]
    exec ngspice -b -o $out $deck
    return $out
}

# The same return ratio in closed form
proc known_t {a f {p1 1e4}} {
    set w [expr {2 * acos(-1) * $f}]
    # 1/(1 + j w/p) as {re im}, p2 1 MHz
    set d1 [list 1.0 [expr {$w / (2 * acos(-1) * $p1)}]]
    set d2 [list 1.0 [expr {$w / (2 * acos(-1) * 1e6)}]]
    set yl [list [expr {1 / 20e3}] [expr {$w * 1e-12}]]
    # zl / (ro + zl) = 1 / (1 + ro * yl)
    set d3 [list [expr {1 + 10e3 * [lindex $yl 0]}] [expr {10e3 * [lindex $yl 1]}]]
    set re $a
    set im 0.0
    foreach d [list $d1 $d2 $d3] {
        lassign $d dr di
        set m [expr {$dr * $dr + $di * $di}]
        set nr [expr {($re * $dr + $im * $di) / $m}]
        set ni [expr {($im * $dr - $re * $di) / $m}]
        set re $nr
        set im $ni
    }
    return [list $re $im]
}

# Margin, crossover and the least |1 + T| of the closed form, by bisection and a fine sweep
proc known_margin {a {p1 1e4}} {
    set lo 1e3
    set hi 1e8
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {sqrt($lo * $hi)}]
        lassign [known_t $a $mid $p1] re im
        if {hypot($re, $im) > 1} { set lo $mid } else { set hi $mid }
    }
    lassign [known_t $a $lo $p1] re im
    set pm [expr {180 + atan2($im, $re) * 180 / acos(-1)}]
    set vm 1e9
    for {set f 10.0} {$f < 1e9} {set f [expr {$f * 1.01}]} {
        lassign [known_t $a $f $p1] re im
        set vm [expr {min($vm, hypot(1 + $re, $im))}]
    }
    return [list $pm $lo $vm]
}

# Run each deck once
puts "loop tests: known loop, gains 1000 and 2000, the same with positive feedback, and a dominant pole at 3 Hz"
set runs [dict create]
foreach {name a p1} {known 1000 1e4 double 2000 1e4 positive -1000 1e4 lowpole 3e5 3} {
    puts "loop tests: running $name"
    dict set runs $name [ring::parse [loop_deck $name $a $p1] {pm_known fu_known lf_gain_known vm_known}]
}

test known-margin {the margin matches the closed form within 0.5 degrees} -body {
    lassign [known_margin 1000] pm
    set got [dict get [dict get $runs known] pm_known]
    expr {abs($got - $pm) < 0.5 ? "ok" : "got $got, closed form $pm"}
} -result ok

test known-crossover {the crossover matches the closed form within 2 %} -body {
    lassign [known_margin 1000] pm fu
    set got [dict get [dict get $runs known] fu_known]
    expr {abs($got / $fu - 1) < 0.02 ? "ok" : "got $got, closed form $fu"}
} -result ok

test known-vector {the least |1 + T| matches the closed form within 2 %} -body {
    lassign [known_margin 1000] pm fu vm
    set got [dict get [dict get $runs known] vm_known]
    expr {abs($got / $vm - 1) < 0.02 ? "ok" : "got $got, closed form $vm"}
} -result ok

test double-gain {twice the gain reads the closed form's lower margin, not the first one's} -body {
    lassign [known_margin 2000] pm
    lassign [known_margin 1000] pm1
    set got [dict get [dict get $runs double] pm_known]
    expr {abs($got - $pm) < 0.5 && abs($got - $pm1) > 5 ? "ok" : "got $got, closed form $pm, at half the gain $pm1"}
} -result ok

test low-pole {a dominant pole at 3 Hz, as the replica loop's, reads the closed form's margin} -body {
    lassign [known_margin 3e5 3] pm
    set got [dict get [dict get $runs lowpole] pm_known]
    expr {abs($got - $pm) < 0.5 ? "ok" : "got $got, closed form $pm"}
} -result ok

test low-frequency-sign {negative feedback reads a positive low-frequency gain near the closed form's} -body {
    set got [dict get [dict get $runs known] lf_gain_known]
    lassign [known_t 1000 10] re
    expr {abs($got / $re - 1) < 0.01 ? "ok" : "got $got, closed form $re"}
} -result ok

test positive-feedback {positive feedback reads a margin of at most 0} -body {
    set r [dict get $runs positive]
    expr {[dict get $r lf_gain_known] < 0 && [dict get $r pm_known] <= 0 ? "ok" : $r}
} -result ok

test worst-either-order {the worst margin is found in either order} -body {
    list [margin::worst {a 61.5 b 43.2}] [margin::worst {b 43.2 a 61.5}]
} -result {{b 43.2} {b 43.2}}

test worst-empty {no margins to compare fails} -body {
    margin::worst {}
} -returnCodes error -match glob -result {*no margins*}

test missing-figure {a log without a margin fails} -body {
    set out [file join $work garbled.log]
    set fh [open $out w]
    puts $fh "fu_known = 1.2e6\nlf_gain_known = x"
    close $fh
    ring::parse $out {pm_known fu_known lf_gain_known vm_known}
} -returnCodes error -match glob -result {*no 'pm_known'*}

test ngspice-error {a log with an ngspice error fails} -body {
    set out [file join $work error.log]
    set fh [open $out w]
    puts $fh "Error: no such vector t\npm_known = 50"
    close $fh
    ring::parse $out {pm_known}
} -returnCodes error -match glob -result {*ngspice reported*}

set failed $::tcltest::numTests(Failed)
cleanupTests
puts "failures = $failed"
exit [expr {$failed > 0}]
