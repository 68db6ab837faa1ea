# supply bench (specification rows 4, b): the trim search at 27 C and the corner's supply, then the
# trimmed ring at the corner's temperature over VDD 1.62 .. 1.98 V in five steps. The spread of its
# frequency is turned into C with the nominal curve's slope at the corner's temperature (finding DR4).
# Prints shift_c (C), spread_pct (%) and slope_pct (%/C, the slope used).
source [file join [file dirname [info script]] lib ring.tcl]
set vdd [ring::env SIGNOFF_VDD]
set temp [ring::env SIGNOFF_TEMP]
set curve [ring::curve]
set code [dict get [ring::trim $vdd] code]
set fs {}
foreach v {1.62 1.71 1.80 1.89 1.98} {
    set f [dict get [ring::freq $code $temp $v [expr {0.9 * [ring::curve_f $curve $temp]}]] f]
    ring::say [format "VDD=%.2f V: f=%.6g Hz" $v $f]
    lappend fs $f
}
set fmax [tcl::mathfunc::max {*}$fs]
set fmin [tcl::mathfunc::min {*}$fs]
set spread [expr {($fmax - $fmin) / (0.5 * ($fmax + $fmin))}]
set slope [ring::slope $curve $temp]
ring::figure shift_c [expr {$spread / $slope}]
ring::figure spread_pct [expr {100.0 * $spread}]
ring::figure slope_pct [expr {100.0 * $slope}]
