# trim bench (specification row 3)
# The trim search at 27 C and the corner's supply, on ht_core. Prints residual_pct (|f at the chosen
# code / 10 MHz - 1|, %), code, untrimmed_pct (f at code 64, % of target: the spread that the DAC's
# span must cover, finding DR3) and the DAC's reach, reach_lo_pct and reach_hi_pct (f at codes 0
# and 127, % of target; a part trims when its target lies between them, finding SR3). A part that
# the search rejects as out of range (its best code outside +-0.5 %) prints that code's residual,
# which fails the row; any other failure of the search fails the bench.
source [file join [file dirname [info script]] lib ring.tcl]
set vdd [ring::env SIGNOFF_VDD]
if {[catch {ring::trim $vdd} r]} {
    if {![regexp {best code ([0-9]+) reads} $r -> code]} { error $r }
    ring::say "trim search rejected the part: $r"
    set f_trim [ring::f_code $code $vdd]
} else {
    set code [dict get $r code]
    set f_trim [dict get $r f_trim]
}
ring::figure residual_pct [expr {100.0 * abs($f_trim / 10.0e6 - 1.0)}]
ring::figure code $code
ring::figure untrimmed_pct [expr {100.0 * [ring::f_code 64 $vdd] / 10.0e6}]
ring::figure reach_lo_pct [expr {100.0 * [ring::f_code 0 $vdd] / 10.0e6}]
ring::figure reach_hi_pct [expr {100.0 * [ring::f_code 127 $vdd] / 10.0e6}]
