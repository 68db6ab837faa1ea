# tester.tcl: hortherm's trim search bound to the production tester.
#
# The tester's program provides, in namespace ::tester:
#     tester::write_trim CODE   drive CODE (0..127) onto trim[6:0] (volatile, before the fuses)
#     tester::read_count K      start one conversion over 2^K reference cycles and return count[19:0]
#                               once done is high; an error when done never comes or fault is high
#     tester::burn_trim CODE    write CODE into the trim fuses (once per part)
#
#     source trim/tester.tcl
#     set r [ht::tester_trim K]   ;# the dict of ht::trim; the fuses hold its code
#
# The fuses are written only when the search succeeds; on any failure (a garbled or failed readout,
# falling counts, a part out of range) nothing is written and the search's error, which names the
# readout, is raised again.

source [file join [file dirname [info script]] trim.tcl]

namespace eval ht {}

# One readout on the tester: the code, then one conversion.
proc ht::tester_readout {k code} {
    tester::write_trim $code
    return [tester::read_count $k]
}

proc ht::tester_trim {k} {
    foreach p {write_trim read_count burn_trim} {
        if {[namespace which -command ::tester::$p] eq ""} {
            error "trim: the tester has no procedure tester::$p"
        }
    }
    set r [ht::trim [list ht::tester_readout $k] $k]
    tester::burn_trim [dict get $r code]
    return $r
}
