# Core hold at the trimmed code

source [file join [file dirname [info script]] lib ring.tcl]
set vdd [ring::env SIGNOFF_VDD]
set temp [ring::env SIGNOFF_TEMP]
set slice 1e-6
set first 10e-6
set slices 10

# Find the code this part runs at
puts stderr "corehold: trim search at 27 C, $vdd V"
set code [ring::trimmed_code $vdd]
ring::figure code $code

# Run the core from its operating point with the reference disturbed
# A push on ringp starts the ring; a 200 nA, 100 ns pulse into the reference's ng at 1 us disturbs the
# bias chain. A reference that holds its operating point leaves the frequency flat from slice to slice.
set dat [file join [ring::env SIGNOFF_DIR] corehold.dat]
set deck [ring::deck corehold ".temp $temp
VDD VDD 0 $vdd
[ring::trim_sources $code]
Xdut VDD 0 t6 t5 t4 t3 t2 t1 t0 clk VDD ht_core
Cclk clk 0 15f
Ikick 0 xdut.ringp PULSE(0 2u 0 1n 1n 20n 1)
Ing 0 xdut.xiref.ng PULSE(0 200n 1u 1n 1n 100n 1)
.control
save v(clk) v(xdut.nbias)
tran 5n [expr {($first + $slices * $slice) * 1e6 + 0.1}]u
meas tran nb_max max v(xdut.nbias) from=[expr {$first * 1e6}]u
meas tran nb_min min v(xdut.nbias) from=[expr {$first * 1e6}]u
meas tran nb_avg avg v(xdut.nbias) from=[expr {$first * 1e6}]u
let swing_pct = 100 * (nb_max - nb_min) / nb_avg
echo \"nbias_swing_pct = \$&swing_pct\"
set wr_singlescale
set wr_vecnames
wrdata $dat v(clk)
rusage all
.endc"]
puts stderr "corehold: code $code, [expr {($first + $slices * $slice) * 1e6}] us from the operating point"
set r [ring::parse [lindex [ring::run_decks [list $deck]] 0] {nbias_swing_pct}]

# Read clk_ring's rising edges
set fh [open $dat]
set head [string tolower [join [gets $fh] " "]]
if {$head ne "time v(clk)"} { error "corehold: unexpected columns in $dat: $head" }
set rows {}
while {[gets $fh line] >= 0} {
    if {[llength $line] == 2} { lappend rows $line }
}
close $fh
set edges [ring::rising $rows 1 $vdd]

# Read the frequency in each slice, and its spread
set fs [ring::slices $edges $first $slice $slices]
set mean [expr {[tcl::mathop::+ {*}$fs] / [llength $fs]}]
ring::say "corehold slices (MHz): [lmap f $fs {format %.4f [expr {$f / 1e6}]}]"
ring::figure ring_mean_mhz [expr {$mean / 1e6}]
ring::figure ring_spread_pct [ring::spread_pct $fs]
ring::figure nbias_swing_pct [dict get $r nbias_swing_pct]
