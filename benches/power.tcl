# Active power

source [file join [file dirname [info script]] lib ring.tcl]
set vdd [ring::env SIGNOFF_VDD]
set temp [ring::env SIGNOFF_TEMP]
set code 64

# Blocks of ht_core and the budget each is judged against, uA
set budgets {
    bias      {xiref xtdac}
    ring      {xring xamp}
    converter {xd2s}
}

# Analog core: each block on its own supply, the converter loaded by the counter's clock pins
lassign [ring::split_core] blocks subckt
foreach {group members} $budgets {
    foreach m $members {
        if {[lsearch $blocks $m] < 0} { error "power: ht_core has no block $m (blocks: $blocks)" }
    }
}
set sources {}
set means {}
set supplies {}
foreach b $blocks {
    lappend sources "V_$b VDD_$b 0 $vdd"
    lappend supplies "VDD_$b"
    lappend means "meas tran i_$b avg i(V_$b) from=1u to=2u" "let ua_$b = -i_$b * 1e6" "echo \"ua_$b = \$&ua_$b\""
}
set body "$subckt
.temp $temp
VDD VDD 0 $vdd
[join $sources \n]
VLOAD VLOAD 0 $vdd
[ring::trim_sources $code]
Xdut $supplies 0 t6 t5 t4 t3 t2 t1 t0 clk_ring VDD ht_core_split
Xload VLOAD 0 clk_ring ht_counter_load
Ikick 0 xdut.ringp PULSE(0 2u 0 1n 1n 20n 1)
.control
save [join [lmap b $blocks {string cat "i(V_$b)"}]] v(xdut.ringp) v(xdut.ringn)
tran 5n 2u
meas tran ta when v(xdut.ringp)=v(xdut.ringn) td=1u cross=1
meas tran tb when v(xdut.ringp)=v(xdut.ringn) td=1u cross=17
let fr = 8 / (tb - ta)
echo \"fr = \$&fr\"
[join $means \n]
rusage all
.endc"
set loads [file join $ring::root build ht_counter_load.spice]
if {![file exists $loads]} { error "power: no $loads (make counter)" }
puts stderr "power: analog core at code $code, each block on its own supply"
set expect [list fr {*}[lmap b $blocks {string cat ua_$b}]]
set analog [ring::ngspice analog ".include $loads\n$body" $expect]
set f [dict get $analog fr]

# Counter: its gate netlist on transistors, clocked by an ideal clk_ring at the ring's frequency from
# just before the k = 0 window; gear at reltol 1e-4 keeps the kit's flip-flops from flipping
set half [expr {0.5 / $f}]
set body "
.options klu method=gear
.temp $temp
VDDD VDDD 0 $vdd
Xstim VDDD clk_ref rst_n start k3 k2 k1 k0 t6 t5 t4 t3 t2 t1 t0 ht_stim k=0 code=$code t_rst=1n
Vring clk_ring 0 PULSE(0 $vdd 3.02u 0.3n 0.3n [format %.4gn [expr {$half * 1e9 - 0.3}]] [format %.5gn [expr {2e9 * $half}]])
Vauto auto_pd 0 0
Xcnt VDDD 0 clk_ref rst_n start auto_pd k3 k2 k1 k0 clk_ring c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8
+ c7 c6 c5 c4 c3 c2 c1 c0 busy done fault en ht_counter
.control
save i(VDDD) v(busy)
tran 5n 4.6u
meas tran id avg i(VDDD) from=3.5u to=4.5u
meas tran busy_v find v(busy) at=4.5u
let ua_counter = -id * 1e6
echo \"ua_counter = \$&ua_counter\"
rusage all
.endc"
puts stderr [format "power: counter over a k = 0 window, clk_ring at %.4f MHz" [expr {$f / 1e6}]]
set counter [ring::ngspice counter $body {ua_counter busy_v}]
if {[dict get $counter busy_v] < $vdd / 2} { error "power: busy is low in the window: no conversion ran" }

# Report the total and each block's current
set total [dict get $counter ua_counter]
foreach b $blocks { set total [expr {$total + [dict get $analog ua_$b]}] }
ring::figure p_active_uw [expr {$total * $vdd}]
ring::figure i_counter_ua [dict get $counter ua_counter]
foreach {group members} $budgets {
    set sum 0.0
    foreach m $members { set sum [expr {$sum + [dict get $analog ua_$m]}] }
    ring::figure i_${group}_ua $sum
}
ring::figure i_total_ua $total
