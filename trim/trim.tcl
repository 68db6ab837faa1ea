# trim.tcl: hortherm's production trim search at 27 C.
#
# The ring is trimmed once, at 27 C, to 10.000 MHz by the 7-bit tail-current DAC. The search is a
# seven-bit successive approximation on the count, then the nearer of the final code and its upper
# neighbour (a plain SAR leaves up to a whole step). Counts are read through one procedure that the
# caller supplies (a bench binds it to ngspice, the tester to its readout), called as
#     {*}$readout CODE
# and returning the count of one conversion at that code over 2^k reference cycles.
#
# The search stops with an error, and returns no code, when
#   - a readout fails (the readout procedure raises an error),
#   - a readout is not an integer between half and twice the target count (a garbled readout),
#   - counts fall as the code rises (a broken DAC or readout),
#   - the best code still leaves the count outside +-0.5 % of the target (a part out of trim range,
#     its code pinned at 0 or 127).
# Each error names the readout that caused it.
#
# Usage:
#     source trim/trim.tcl
#     set r [ht::trim $readout $k]   ;# dict: code, count, target, error_pct, reads (code -> count)

namespace eval ht {
    variable f_ref    1.0e6    ;# reference clock, Hz
    variable f_target 10.0e6   ;# trimmed ring frequency at 27 C, Hz
    variable tol_pct  0.5      ;# trim window, % of target (the specification's row 3)
    variable bits     7
}

# Target count for a window of 2^k reference cycles.
proc ht::target_count {k} {
    variable f_ref
    variable f_target
    return [expr {$f_target * (2 ** $k) / $f_ref}]
}

proc ht::trim {readout k} {
    variable bits
    variable tol_pct
    if {![string is integer -strict $k] || $k < 8 || $k > 15} {
        error "trim: window k=$k: the trim search needs 8 <= k <= 15"
    }
    set target [target_count $k]
    set reads [dict create]

    # One readout, checked and remembered.
    set read {{readout target reads code} {
        if {[dict exists $reads $code]} { return [dict get $reads $code] }
        if {[catch {{*}$readout $code} n]} {
            error "trim: readout at code $code failed: $n"
        }
        if {![string is integer -strict $n]} {
            error "trim: readout at code $code is not an integer: '$n'"
        }
        if {$n < $target / 2.0 || $n > 2.0 * $target} {
            error "trim: readout at code $code is $n, outside half to twice the target count [format %.0f $target]"
        }
        return $n
    }}

    set code 0
    for {set b [expr {$bits - 1}]} {$b >= 0} {incr b -1} {
        set try [expr {$code | (1 << $b)}]
        set n [apply $read $readout $target $reads $try]
        dict set reads $try $n
        if {$n <= $target} { set code $try }
    }
    # The SAR's code has the largest count at or below the target; its upper neighbour may be nearer.
    set n [apply $read $readout $target $reads $code]
    dict set reads $code $n
    set best $code
    set nbest $n
    if {$code < (1 << $bits) - 1} {
        set up [expr {$code + 1}]
        set nup [apply $read $readout $target $reads $up]
        dict set reads $up $nup
        if {abs($nup - $target) < abs($n - $target)} {
            set best $up
            set nbest $nup
        }
    }

    # Counts must not fall as the code rises, over every pair read.
    set codes [lsort -integer [dict keys $reads]]
    for {set i 1} {$i < [llength $codes]} {incr i} {
        set a [lindex $codes [expr {$i - 1}]]
        set c [lindex $codes $i]
        if {[dict get $reads $c] < [dict get $reads $a]} {
            error "trim: counts fall as the code rises: readout [dict get $reads $a] at code $a, [dict get $reads $c] at code $c"
        }
    }

    set err [expr {100.0 * ($nbest - $target) / $target}]
    if {abs($err) > $tol_pct} {
        error "trim: best code $best reads $nbest, [format %+.2f $err] % from the target count [format %.0f $target]: outside +-$tol_pct %"
    }
    return [dict create code $best count $nbest target $target error_pct $err reads $reads]
}
