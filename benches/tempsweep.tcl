# tempsweep bench (specification rows 1, 2, a): the trim search at 27 C, then the trimmed ring every
# 10 C from -40 to 120 C and at 125 C, at the corner's process and supply. Each frequency is read
# back through the nominal curve (model/nominal_curve.csv); the error is the reading less the
# temperature. Prints err_0_100_c and err_m40_125_c (worst |error|, C) and slope_27_pct (d ln f/dT at
# 27 C, %/C, finding DR9). A mismatch sample (SIGNOFF_SEED set) is judged over 0 to 100 C alone
# (row 1's mismatch row): it runs 0 to 100 C and prints no err_m40_125_c.
source [file join [file dirname [info script]] lib ring.tcl]
set vdd [ring::env SIGNOFF_VDD]
set curve [ring::curve]
# a part that the trim search rejects (its best code outside +-0.5 %, row 3's figure) is swept at that
# best code; any other failure of the search fails the bench
if {[catch {ring::trim $vdd} r]} {
    if {![regexp {best code ([0-9]+) reads} $r -> code]} { error $r }
    ring::say "trim search rejected the part: $r; swept at code $code"
} else {
    set code [dict get $r code]
}
set sample [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""}]
set temps {}
if {$sample} {
    for {set t 0} {$t <= 100} {incr t 10} { lappend temps $t }
} else {
    for {set t -40} {$t <= 120} {incr t 10} { lappend temps $t }
    lappend temps 125
}
# every temperature at once, TEMPSWEEP_JOBS at a time (3; the runs beside the first at a lower
# priority); the expected frequency is the nominal curve's, less 10 % (a 10 C error is about 3 %)
set jobs 3
if {[info exists ::env(TEMPSWEEP_JOBS)]} { set jobs $::env(TEMPSWEEP_JOBS) }
set js {}
foreach t $temps { lappend js [list $code $t $vdd [expr {0.9 * [ring::curve_f $curve $t]}]] }
set e0100 0.0
set eall 0.0
foreach t $temps d [ring::freqs $js $jobs] {
    set f [dict get $d f]
    dict set fs $t $f
    set err [expr {[ring::reading $curve $f] - $t}]
    ring::say [format "T=%4d C: f=%.6g Hz, reading error %+.2f C" $t $f $err]
    if {$t >= 0 && $t <= 100} { set e0100 [expr {max($e0100, abs($err))}] }
    set eall [expr {max($eall, abs($err))}]
}
ring::figure err_0_100_c $e0100
if {!$sample} { ring::figure err_m40_125_c $eall }
ring::figure slope_27_pct [expr {100.0 * log([dict get $fs 30] / [dict get $fs 20]) / 10.0}]
ring::figure code $code
