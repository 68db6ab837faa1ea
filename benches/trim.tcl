# Trim search

source [file join [file dirname [info script]] lib ring.tcl]
set vdd [ring::env SIGNOFF_VDD]
puts stderr "trim: search at 27 C, $vdd V"
set code [ring::trimmed_code $vdd]

# Report the residual and the untrimmed frequency
ring::figure residual_pct [expr {100.0 * abs([ring::f_code $code $vdd] / 10.0e6 - 1.0)}]
ring::figure code $code
ring::figure untrimmed_pct [expr {100.0 * [ring::f_code 64 $vdd] / 10.0e6}]

# Read the reach at a corner; a mismatch sample's row is its residual alone
if {![info exists ::env(SIGNOFF_SEED)] || $::env(SIGNOFF_SEED) eq ""} {
    puts stderr "trim: code $code; reading the reach at codes 0 and 127"
    ring::figure reach_lo_pct [expr {100.0 * [ring::f_code 0 $vdd] / 10.0e6}]
    ring::figure reach_hi_pct [expr {100.0 * [ring::f_code 127 $vdd] / 10.0e6}]
}
