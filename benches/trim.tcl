# trim bench (specification row 3): the trim search at 27 C and the corner's supply, on ht_core.
# Prints residual_pct (|f at the chosen code / 10 MHz - 1|, %), code, and untrimmed_pct (f at
# code 64 against the target, % of target: the spread that the DAC's span must cover, finding DR3).
source [file join [file dirname [info script]] lib ring.tcl]
set vdd [ring::env SIGNOFF_VDD]
set r [ring::trim $vdd]
ring::figure residual_pct [expr {100.0 * abs([dict get $r f_trim] / 10.0e6 - 1.0)}]
ring::figure code [dict get $r code]
ring::figure untrimmed_pct [expr {100.0 * [dict get $r f_64] / 10.0e6}]
