# Main job: trim, then one conversion

source [file join [file dirname [info script]] lib ring.tcl]
set k 7
set vdd  [ring::env SIGNOFF_VDD]
set temp [ring::env SIGNOFF_TEMP]
set curve [ring::curve]
puts stderr "main: trim search at 27 C, $vdd V"
set code [dict get [ring::trim $vdd] code]

# Reset at 1 us opens the window at 4.5 us for 2^k reference cycles; done follows about four
# reference cycles later
set t_end [expr {4.5 + (1 << $k) + 5.0}]
set t_read [expr {$t_end - 0.2}]
set outs {}
for {set i 19} {$i >= 0} {incr i -1} { lappend outs c$i }
set body "[ring::cosim_includes]
.temp $temp
VDD VDD 0 $vdd
Xstim VDD clk_ref rst_n start k3 k2 k1 k0 t6 t5 t4 t3 t2 t1 t0 ht_stim k=$k code=$code t_rst=1u
Xcore VDD 0 t6 t5 t4 t3 t2 t1 t0 clk_ring en ht_core
Vauto auto_pd 0 0
Xcnt VDD 0 clk_ref rst_n start auto_pd k3 k2 k1 k0 clk_ring $outs busy done fault en ht_counter_cosim
Xrd $outs VDD cnt ht_count
Ikick 0 xcore.ringp PULSE(0 2u 0 1n 1n 20n 1)
.control
save v(done) v(fault) v(cnt)
tran 5n ${t_end}u
meas tran count find v(cnt) at=${t_read}u
meas tran done_v find v(done) at=${t_read}u
meas tran fault_v find v(fault) at=${t_read}u
.endc"

# Run the conversion, counter co-simulated
puts stderr "main: code $code; conversion at k = $k from reset to ${t_end} us, ht_core on transistors"
set r [ring::ngspice main $body {count done_v fault_v}]
if {[dict get $r done_v] < $vdd / 2 || [dict get $r fault_v] > $vdd / 2} {
    error "main: the conversion did not end with done high and fault low"
}
set count [expr {round([dict get $r count])}]
puts stderr "main: conversion done, count $count"

# Read the temperature through the nominal curve
set f [expr {$count * $ring::f_ref / double(1 << $k)}]
ring::figure code $code
ring::figure count $count
ring::figure freq_mhz [expr {$f / 1e6}]
ring::figure temp_read_c [ring::reading $curve $f]
