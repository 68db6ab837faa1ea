# trim.test: the trim procedure's tests (tcltest), run by `make trimtests`.
#
# Each case in tests/cases/trim/ describes a part by the counts its tester would read: a linear law
# (law N0 N127), readouts that replace the law's at some codes (read CODE VALUE), conversions that
# fail (fail CODE MESSAGE), and what the search must do (expect code C, or expect error REGEXP).
# A fake tester serves those counts through trim/tester.tcl; a part that must fail must return no
# code and have nothing burnt. Prints "failures = N" and exits non-zero when N > 0.

package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root trim tester.tcl]

# The fake tester: counts from the case, and a record of what was burnt.
namespace eval tester {
    variable part
    variable code
    variable burnt
}
proc tester::write_trim {c} { variable code; set code $c }
proc tester::read_count {k} {
    variable part
    variable code
    if {[dict exists $part fail $code]} { error [dict get $part fail $code] }
    if {[dict exists $part read $code]} { return [dict get $part read $code] }
    lassign [dict get $part law] n0 n127
    return [expr {int(round($n0 + ($n127 - $n0) * $code / 127.0))}]
}
proc tester::burn_trim {c} { variable burnt; lappend burnt $c }

# Read a case file into the fake tester; returns {k expect}.
proc load_case {path} {
    set part [dict create read {} fail {}]
    set k ""
    set expect ""
    set fh [open $path]
    while {[gets $fh line] >= 0} {
        set line [string trim $line]
        if {$line eq "" || [string match "#*" $line]} continue
        set word [lindex $line 0]
        switch -- $word {
            k      { set k [lindex $line 1] }
            law    { dict set part law [lrange $line 1 2] }
            read   { dict set part read [lindex $line 1] [lindex $line 2] }
            fail   { dict set part fail [lindex $line 1] [lindex $line 2] }
            expect { set expect [lrange $line 1 end] }
            default { close $fh; error "$path: unknown line '$line'" }
        }
    }
    close $fh
    if {$k eq "" || $expect eq "" || ![dict exists $part law]} {
        error "$path: a case needs k, law and expect"
    }
    set tester::part $part
    set tester::burnt {}
    return [list $k $expect]
}

set cases [lsort [glob -nocomplain [file join $root tests cases trim *.txt]]]
if {[llength $cases] == 0} { error "trim.test: no cases in tests/cases/trim" }
foreach path $cases {
    set name [file rootname [file tail $path]]
    lassign [load_case $path] k expect
    if {[lindex $expect 0] eq "code"} {
        set want [lindex $expect 1]
        test trim-$name "[file tail $path]: trims to code $want, burns it once" -body {
            set r [ht::tester_trim $k]
            list [dict get $r code] $tester::burnt
        } -result [list $want [list $want]]
    } else {
        set pattern [lindex $expect 1]
        test trim-$name "[file tail $path]: fails naming its readout, returns no code, burns nothing" -body {
            set failed [catch {ht::tester_trim $k} msg]
            list $failed [regexp -- $pattern $msg] $tester::burnt $msg
        } -match glob -result [list 1 1 {} *]
    }
}

# The tester binding with a procedure missing fails before any readout.
test trim-tester-missing "a tester without burn_trim is refused" -setup {
    rename tester::burn_trim tester::burn_trim_saved
} -body {
    list [catch {ht::tester_trim 8} msg] $msg
} -cleanup {
    rename tester::burn_trim_saved tester::burn_trim
} -result {1 {trim: the tester has no procedure tester::burn_trim}}

set failed $::tcltest::numTests(Failed)
cleanupTests
puts "failures = $failed"
exit [expr {$failed > 0}]
