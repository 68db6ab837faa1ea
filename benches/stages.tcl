# Bias chain stages

source [file join [file dirname [info script]] lib ring.tcl]

# Probes: device currents at the operating point, summed over each group's instances
set probes {
    i_core   {pfet_01v8_lvt {xiref.xmp2u0 xiref.xmp2u1 xiref.xmp2u2 xiref.xmp2u3 xiref.xmp2u4 xiref.xmp2u5}}
    i_copy   {nfet_01v8 {xiref.xmd00 xiref.xmd01 xiref.xmd02 xiref.xmd03 xiref.xmd04 xiref.xmd05 xiref.xmd06 xiref.xmd07 xiref.xmd08 xiref.xmd09 xiref.xmd10 xiref.xmd11 xiref.xmd12 xiref.xmd13 xiref.xmd14 xiref.xmd15}}
    i_dacin  {pfet_01v8 {xtdac.xpr}}
    i_dacout {nfet_01v8 {xtdac.xmt1 xtdac.xmt2 xtdac.xmt3 xtdac.xmt4}}
}

# Ratios: name, numerator, denominator, nominal value (the DAC's at the part's code)
set ratios {
    copy_core     i_copy   i_core   0.983
    dacin_copy    i_dacin  i_copy   1.0
    dacout_dacin  i_dacout i_dacin  1.0
    rep_dacout    i_tail_r i_dacout 1.0
    ring_rep      i_tail_s i_tail_r 1.0
}

# Find the ring's tail devices of each stage and their model: the units on vbn in the schematic, the
# cascodes (gate vbnc) in the extracted ring
proc tail_devices {netlist} {
    set fh [open $netlist]
    set text [read $fh]
    close $fh
    if {![regexp {(?wi)^\.subckt\s+ht_ring\s+.*?^\.ends\s+ht_ring\M} $text body]} {
        error "stages: no ht_ring in $netlist"
    }
    set tails [dict create]
    if {[regexp -nocase {\mht_ring_stage\M} $body]} {
        foreach stage {s1 s2 s3 s4 s5 r} {
            foreach u {1 2 3 4} { dict lappend tails $stage "xring.x$stage.xmt$u" }
        }
        dict set tails model nfet_01v8
        return $tails
    }
    foreach line [split $body \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 6 || [string tolower [lindex $words 2]] ne "vbnc"} continue
        foreach node [list [lindex $words 1] [lindex $words 3]] {
            if {[regexp -nocase {^x(s[1-5]|r)_tail$} $node -> stage]} {
                dict lappend tails [string tolower $stage] "xring.[string tolower [lindex $words 0]]"
            }
        }
    }
    # the layout draws each cascode in fingers: every stage must hold the same number of them
    set count [expr {[dict exists $tails s1] ? [llength [dict get $tails s1]] : 0}]
    foreach stage {s1 s2 s3 s4 s5 r} {
        if {$count == 0 || $count % 4 != 0 || ![dict exists $tails $stage]
            || [llength [dict get $tails $stage]] != $count} {
            error "stages: stage $stage's tail cascodes not found in $netlist, or not as many as stage s1's"
        }
    }
    dict set tails model nfet_01v8_lvt
    return $tails
}

# Sum of device currents as an ngspice expression
proc current_sum {model paths} {
    set terms {}
    foreach p $paths { lappend terms "abs(@m.xdut.$p.msky130_fd_pr__$model\[id\])" }
    return [join $terms " + "]
}

# Operating point, then the ring's frequency and each stage's low level
proc stage_body {code temp vdd fexp probes tails} {
    set td [expr {$ring::settle * 1e6}]
    set tstop [expr {$ring::settle + ($ring::cycles + 3) / $fexp}]
    set n2 [expr {2 * $ring::cycles + 1}]
    set lines {}
    foreach {name spec} $probes {
        lassign $spec model paths
        lappend lines "let $name = [current_sum $model $paths]" "echo \"$name = \$&$name\""
    }
    foreach stage {s1 s2 s3 s4 s5 r} {
        lappend lines "let i_tail_$stage = [current_sum [dict get $tails model] [dict get $tails $stage]]" \
            "echo \"i_tail_$stage = \$&i_tail_$stage\""
    }
    set nodes {xdut.xring.p1 xdut.xring.n1 xdut.xring.p2 xdut.xring.n2 xdut.xring.p3 xdut.xring.n3
        xdut.xring.p4 xdut.xring.n4 xdut.ringp xdut.ringn}
    set saves {}
    set meas {}
    set i 0
    foreach node $nodes {
        append saves " v($node)"
        lappend meas "meas tran lo$i min v($node) from=${td}u"
        incr i
    }
    return ".temp $temp
VDD VDD 0 $vdd
[ring::trim_sources $code]
Xdut VDD 0 t6 t5 t4 t3 t2 t1 t0 clk VDD ht_core
Cclk clk 0 15f
Ikick 0 xdut.ringp PULSE(0 2u 0 1n 1n 20n 1)
.control
op
[join $lines \n]
let v_swref = v(VDD) - v(xdut.vswref)
let v_rep = v(VDD) - v(xdut.vrep)
echo \"v_swref = \$&v_swref\"
echo \"v_rep = \$&v_rep\"
save $saves
tran 5n [format %.3gu [expr {$tstop * 1e6}]]
meas tran ta when v(xdut.ringp)=v(xdut.ringn) td=${td}u cross=1
meas tran tb when v(xdut.ringp)=v(xdut.ringn) td=${td}u cross=$n2
let fr = $ring::cycles / (tb - ta)
echo \"fr = \$&fr\"
[join $meas \n]
let sw_ring = $vdd - (lo0 + lo1 + lo2 + lo3 + lo4 + lo5 + lo6 + lo7 + lo8 + lo9) / 10
echo \"sw_ring = \$&sw_ring\"
rusage all
.endc"
}

# The DAC's always-on units, B, from its subcircuit line
proc dac_base {netlist} {
    set fh [open $netlist]
    set text [read $fh]
    close $fh
    if {![regexp -nocase {\.subckt\s+ht_tdac\s[^\n]*\mB=([0-9]+)} $text -> base]} {
        error "stages: no B on ht_tdac's subcircuit line in $netlist"
    }
    return $base
}

set vdd [ring::env SIGNOFF_VDD]
set base [dac_base [ring::env SIGNOFF_NETLIST]]
set tails [tail_devices [ring::env SIGNOFF_NETLIST]]
set curve [ring::curve]

# Trim first: the record is taken at the part's own code, or at STAGES_CODE when it is set
if {[info exists ::env(STAGES_CODE)] && $::env(STAGES_CODE) ne ""} {
    set code $::env(STAGES_CODE)
    if {![string is integer -strict $code] || $code < 0 || $code > 127} {
        error "stages: STAGES_CODE '$code' is not a code of 0..127"
    }
} else {
    puts stderr "stages: trim search at 27 C"
    set code [ring::trimmed_code $vdd]
}

# Record at three temperatures
set temps {0 27 100}
set decks {}
foreach t $temps {
    lappend decks [ring::deck stages [stage_body $code $t $vdd [expr {0.9 * [ring::curve_f $curve $t]}] $probes $tails]]
}
puts stderr "stages: code $code, operating points and frequencies at $temps C"
set expect {i_core i_copy i_dacin i_dacout i_tail_s1 i_tail_r v_swref v_rep fr sw_ring}
set rec [dict create]
foreach t $temps out [ring::run_decks $decks 3] {
    set r [ring::parse $out $expect]
    set ring_tail 0.0
    foreach s {s1 s2 s3 s4 s5} { set ring_tail [expr {$ring_tail + [dict get $r i_tail_$s] / 5.0}] }
    dict set r i_tail_s $ring_tail
    dict set rec $t $r
}

# One row a quantity: values at each temperature and the slope over 0..100 C
set csv [open [file join [ring::env SIGNOFF_DIR] stages.csv] w]
puts $csv "quantity,[join $temps ,],slope_pct_per_c"
set row {{name values} {
    upvar csv csv
    set slope [expr {100.0 * log([lindex $values end] / [lindex $values 0]) / 100.0}]
    set cells {}
    foreach v $values { lappend cells [format %.6g $v] }
    puts $csv "$name,[join $cells ,],[format %.6g $slope]"
}}
foreach q {fr i_core i_copy i_dacin i_dacout i_tail_s1 i_tail_s2 i_tail_s3 i_tail_s4 i_tail_s5 i_tail_s i_tail_r v_swref v_rep sw_ring} {
    set vs {}
    foreach t $temps { lappend vs [dict get $rec $t $q] }
    apply $row $q $vs
}
foreach {name num den nominal} $ratios {
    set vs {}
    if {$name eq "dacout_dacin"} { set nominal [expr {($base + $code) / double($base + 64)}] }
    foreach t $temps { lappend vs [expr {[dict get $rec $t $num] / [dict get $rec $t $den] / $nominal}] }
    apply $row $name $vs
}
set vs {}
foreach t $temps { lappend vs [expr {[dict get $rec $t v_rep] / [dict get $rec $t v_swref]}] }
apply $row rep_swref $vs
set vs {}
foreach t $temps {
    lappend vs [expr {[dict get $rec $t fr] * [dict get $rec $t v_rep] / [dict get $rec $t i_tail_s]}]
}
apply $row ring_own $vs
puts $csv "code,$code,$code,$code,0"
close $csv

ring::figure slope_pct [expr {100.0 * log([dict get $rec 100 fr] / [dict get $rec 0 fr]) / 100.0}]
ring::figure code $code
