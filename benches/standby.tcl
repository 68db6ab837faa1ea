# Standby current

source [file join [file dirname [info script]] lib ring.tcl]
set vdd [ring::env SIGNOFF_VDD]
set temp [ring::env SIGNOFF_TEMP]
set code 64

# Analog core powered down, each block on its own supply
# The operating point is taken with en low, which is the state that seconds of power-down leave; the
# transient then shows that it holds. The current is read over its last 80 us.
lassign [ring::split_core] blocks subckt
set sources {}
set means {}
foreach b $blocks {
    lappend sources "V_$b VDD_$b 0 $vdd"
    lappend means "meas tran i_$b avg i(V_$b) from=20u to=100u" "let na_$b = -i_$b * 1e9" "echo \"na_$b = \$&na_$b\""
}
set body "$subckt
.temp $temp
VDD VDD 0 $vdd
[join $sources \n]
VLOAD VLOAD 0 $vdd
Ven en 0 0
[ring::trim_sources $code]
Xdut [lmap b $blocks {string cat VDD_$b}] 0 t6 t5 t4 t3 t2 t1 t0 clk_ring en ht_core_split
Xload VLOAD 0 clk_ring ht_counter_load
.control
save [join [lmap b $blocks {string cat "i(V_$b)"}]] v(clk_ring)
tran 100n 100u
meas tran clk_max max v(clk_ring) from=20u to=100u
[join $means \n]
rusage all
.endc"
set loads [file join $ring::root build ht_counter_load.spice]
if {![file exists $loads]} { error "standby: no $loads (make counter)" }
puts stderr "standby: analog core with en low, 100 us"
set analog [ring::ngspice core ".include $loads\n$body" [list clk_max {*}[lmap b $blocks {string cat na_$b}]]]
if {[dict get $analog clk_max] > $vdd / 2} { error "standby: clk_ring rose while the core was down" }

# Counter idle with auto_pd high: clk_ref running, clk_ring held low, no start
set body "
.options klu method=gear
.temp $temp
VDDD VDDD 0 $vdd
Vref clk_ref 0 PULSE(0 $vdd 0.5u 1n 1n 0.499u 1u)
Vrst rst_n 0 PWL(0 0 0.2u 0 0.201u $vdd)
Vgo start 0 0
Vauto auto_pd 0 $vdd
Vk k 0 0
Vring clk_ring 0 0
Xcnt VDDD 0 clk_ref rst_n start auto_pd k k k k clk_ring c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8
+ c7 c6 c5 c4 c3 c2 c1 c0 busy done fault en ht_counter
.control
save i(VDDD) v(en)
tran 5n 5u
meas tran id avg i(VDDD) from=2u to=5u
meas tran en_v max v(en) from=2u to=5u
let na_counter = -id * 1e9
echo \"na_counter = \$&na_counter\"
rusage all
.endc"
puts stderr "standby: counter idle with auto_pd high, clk_ref running, 5 us"
set counter [ring::ngspice counter $body {na_counter en_v}]
if {[dict get $counter en_v] > $vdd / 2} { error "standby: en rose with auto_pd high and no start" }

# Report each block, the core and the counter
set core 0.0
foreach b $blocks {
    ring::figure i_${b}_na [dict get $analog na_$b]
    set core [expr {$core + [dict get $analog na_$b]}]
}
ring::figure i_core_na $core
ring::figure i_counter_na [dict get $counter na_counter]
ring::figure i_standby_na [expr {$core + [dict get $counter na_counter]}]
