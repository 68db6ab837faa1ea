# Temperature sweep

source [file join [file dirname [info script]] lib ring.tcl]
set vdd [ring::env SIGNOFF_VDD]
set curve [ring::curve]
set code [ring::trimmed_code $vdd]

# Sweep 0..100 C on a mismatch sample (its row), -40..125 C at a corner, every 20 C
set sample [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""}]
if {$sample} {
    set temps {0 20 40 60 80 100}
} else {
    set temps {-40 -20 0 20 40 60 80 100 120 125}
}

# Read every temperature, TEMPSWEEP_JOBS at a time
set jobs 3
if {[info exists ::env(TEMPSWEEP_JOBS)]} { set jobs $::env(TEMPSWEEP_JOBS) }
set js {}
foreach t $temps { lappend js [list $code $t $vdd [expr {0.9 * [ring::curve_f $curve $t]}]] }
puts stderr "tempsweep: code $code, [llength $temps] temperatures from [lindex $temps 0] to [lindex $temps end] C"

# Read each frequency back through the nominal curve
set e0100 0.0
set eall 0.0
foreach t $temps d [ring::freqs $js $jobs] {
    set f [dict get $d f]
    dict set fs $t $f
    set err [expr {[ring::reading_or_beyond $curve $f] - $t}]
    ring::say [format "T=%4d C: f=%.6g Hz, reading error %+.2f C" $t $f $err]
    if {$t >= 0 && $t <= 100} { set e0100 [expr {max($e0100, abs($err))}] }
    set eall [expr {max($eall, abs($err))}]
}
ring::figure err_0_100_c $e0100
if {!$sample} { ring::figure err_m40_125_c $eall }
ring::figure slope_27_pct [expr {100.0 * log([dict get $fs 40] / [dict get $fs 20]) / 20.0}]
ring::figure code $code
