# main job (README, `make main`): the trim search at 27 C, then the whole circuit, counter included,
# for one k = 4 conversion at the trimmed code, from its operating point. Prints the trimmed code, the
# count, the frequency it stands for (count * f_ref / 2^k) and the temperature read from it through
# the nominal curve. At k = 4 one count is 0.6 % of the frequency, about 3 C.
source [file join [file dirname [info script]] lib ring.tcl]
# The counter's ~3,000 transistors need KLU and the default tolerance to run in minutes. The trim
# readouts run at the same tolerance, so that the trimmed code makes up for the tolerance's own
# offset of the frequency (about -0.4 % with trtol=1) and the count reads the temperature; the
# sign-off benches run at reltol=1e-4.
set ring::options "klu reltol=1e-3 trtol=1"
set vdd  [ring::env SIGNOFF_VDD]
set temp [ring::env SIGNOFF_TEMP]
set curve [ring::curve]
set code [dict get [ring::trim $vdd] code]
set outs {}
for {set i 19} {$i >= 0} {incr i -1} { lappend outs c$i }
set meas ""
set sum "let cnt = 0\n"
for {set i 0} {$i < 20} {incr i} {
    append meas "meas tran b$i find v(c$i) at=24.8u\n"
    append sum "let cnt = cnt + [expr {1 << $i}] * (b$i gt $vdd / 2)\n"
}
set body ".temp $temp
VDD VDD 0 $vdd
Vref clk_ref 0 PULSE(0 $vdd 0.5u 1n 1n 0.499u 1u)
Vrst rst_n 0 PWL(0 0 1.2u 0 1.201u $vdd)
Vst start 0 PWL(0 0 3.2u 0 3.201u $vdd 4.2u $vdd 4.201u 0)
Vk3 k3 0 0
Vk2 k2 0 $vdd
Vk1 k1 0 0
Vk0 k0 0 0
[ring::trim_sources $code $vdd]
Xdut VDD 0 clk_ref rst_n start k3 k2 k1 k0 t6 t5 t4 t3 t2 t1 t0 $outs busy done fault hortherm
Ikick 0 xdut.xcore.ringp PULSE(0 2u 0 1n 1n 20n 1)
.control
save v(done) v(fault) [join [lmap o $outs {set o v($o)}] { }]
tran 5n 25u 0 0.5n
$meas$sum
meas tran done_v find v(done) at=24.8u
meas tran fault_v find v(fault) at=24.8u
echo \"count = \$&cnt\"
.endc"
set r [ring::ngspice main $body {count done_v fault_v}]
set count [dict get $r count]
set f [expr {$count * $ring::f_ref / 16.0}]
if {[dict get $r done_v] < $vdd / 2 || [dict get $r fault_v] > $vdd / 2} {
    error "main: the conversion did not end with done high and fault low"
}
ring::figure code $code
ring::figure count $count
ring::figure freq_mhz [expr {$f / 1e6}]
ring::figure temp_read_c [ring::reading $curve $f]
