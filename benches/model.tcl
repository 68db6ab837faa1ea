# Model bench

source [file join [file dirname [info script]] lib ring.tcl]
set vdd    [ring::env SIGNOFF_VDD]
set corner [ring::env SIGNOFF_CORNER]
set dir    [ring::env SIGNOFF_DIR]
set n_tail 4                      ;# tail unit stacks a stage (ht_ring)
set t0     27.0
set temps_cmp {-40 0 27 85 125}
set temps_fit {-30 55 115}        ;# C's temperature terms, away from the compared points
set dvdd   0.1                    ;# supply step of the block runs, V

# ---- block runs: ht_iref + ht_tdac and one tail unit stack, as an operating point
proc blk_body {code analysis data} {
    global vdd
    return "VDD VDD 0 $vdd
[ring::trim_sources $code]
Xiref VDD 0 nbias vswref vpb VDD ht_iref
Xtdac VDD 0 nbias vpb t0 t1 t2 t3 t4 t5 t6 vbn vbnc VDD ht_tdac
* one tail unit stack of the ring's (Mc over Mt), its drain held near the ring's tail node
XMc d vbnc s 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMt s vbn 0 0 sky130_fd_pr__nfet_01v8 W=1.2 L=16 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
Bd dd 0 V=v(VDD)-0.7
Vm dd d 0
.temp 27
.control
$analysis
let iu = abs(i(Vm))
let vsw = v(VDD) - v(vswref)
wrdata $data iu vsw
echo \"blk_done = 1\"
.endc"
}

# rows of a wrdata file: {x iu vsw} each
proc read_rows {path} {
    if {![file exists $path]} { error "bench: no block data $path" }
    set rows {}
    set fh [open $path]
    while {[gets $fh line] >= 0} {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] == 0} continue
        if {[llength $w] != 4 || ![string is double -strict [lindex $w 1]]} {
            close $fh
            error "bench: unparsed line in $path: $line"
        }
        lappend rows [list [lindex $w 0] [lindex $w 1] [lindex $w 3]]
    }
    close $fh
    if {[llength $rows] == 0} { error "bench: $path has no rows" }
    return $rows
}

proc blk_run {tag code analysis} {
    global dir
    set data [file join $dir "$tag.dat"]
    file delete $data
    ring::ngspice $tag [blk_body $code $analysis $data] {blk_done}
    return [read_rows $data]
}

# least squares y = a1*x + a2*x^2 (no constant: y is 0 at x = 0); returns {a1 a2}
proc fit2 {xs ys} {
    set s2 0.0; set s3 0.0; set s4 0.0; set sy1 0.0; set sy2 0.0
    foreach x $xs y $ys {
        set s2 [expr {$s2 + $x**2}]; set s3 [expr {$s3 + $x**3}]; set s4 [expr {$s4 + $x**4}]
        set sy1 [expr {$sy1 + $x * $y}]; set sy2 [expr {$sy2 + $x**2 * $y}]
    }
    set det [expr {$s2 * $s4 - $s3 * $s3}]
    if {$det == 0.0} { error "bench: singular fit" }
    return [list [expr {($sy1 * $s4 - $sy2 * $s3) / $det}] [expr {($s2 * $sy2 - $s3 * $sy1) / $det}]]
}

# y = a1*x + a2*x^2 + a3*x^3 through three points; returns {a1 a2 a3}
proc fit3 {xs ys} {
    set m {}
    foreach x $xs y $ys { lappend m [list $x [expr {$x**2}] [expr {$x**3}] $y] }
    for {set k 0} {$k < 3} {incr k} {
        set pivot [lindex $m $k $k]
        if {$pivot == 0.0} { error "bench: singular fit" }
        for {set r 0} {$r < 3} {incr r} {
            if {$r == $k} continue
            set factor [expr {[lindex $m $r $k] / $pivot}]
            set row {}
            foreach a [lindex $m $r] b [lindex $m $k] { lappend row [expr {$a - $factor * $b}] }
            lset m $r $row
        }
    }
    return [lmap k {0 1 2} {expr {[lindex $m $k 3] / [lindex $m $k $k]}}]
}

proc at27 {rows} {
    foreach r $rows { if {abs([lindex $r 0] - 27.0) < 1e-6} { return $r } }
    error "bench: no 27 C row"
}

# temperature sweep at code 64
set rows [blk_run blk_temp 64 "dc temp -43 127 5"]
lassign [at27 $rows] - i27 vsw0
set dts {}; set yi {}; set yv {}
foreach r $rows {
    lassign $r t i v
    lappend dts [expr {$t - $t0}]
    lappend yi [expr {log($i / $i27)}]
    lappend yv [expr {$v / $vsw0 - 1.0}]
}
lassign [fit2 $dts $yi] i_a1 i_a2
lassign [fit2 $dts $yv] vsw_b1 vsw_b2
# supply at 27 C
set rows [blk_run blk_vdd 64 "dc VDD [expr {$vdd - $dvdd}] [expr {$vdd + $dvdd}] $dvdd"]
if {[llength $rows] != 3} { error "bench: supply sweep has [llength $rows] rows, not 3" }
lassign [lindex $rows 0] - ilo vlo
lassign [lindex $rows 2] - ihi vhi
set i_kv   [expr {log($ihi / $ilo) / (2.0 * $dvdd)}]
set vsw_kv [expr {($vhi - $vlo) / (2.0 * $dvdd)}]
# the DAC's own B (a figure; the model takes the ring's)
lassign [at27 [blk_run blk_c0 0 "dc temp 27 27 1"]] - iu_c0
lassign [at27 [blk_run blk_c127 127 "dc temp 27 27 1"]] - iu_c127
set dac_b [expr {127.0 * $iu_c0 / ($iu_c127 - $iu_c0)}]

# ---- the trim at 27 C, then the ring's own points and the compared points in one batch
# The reads at codes 0 and 127, at the trimmed code at 27 C and at the compared points that the
# tempsweep also reads are made exactly as those benches make them, so that a run shares them.
set r [ring::trim $vdd]
set code [dict get $r code]
set ftrim [dict get $r f_trim]
set f0   [ring::f_code 0 $vdd]
set f127 [ring::f_code 127 $vdd]
set curve [ring::curve]
set jobs {}
foreach t $temps_fit {
    lappend jobs [list $code $t $vdd [expr {0.75 * $ftrim * exp(0.0032 * ($t - $t0))}]]
}
foreach t $temps_cmp {
    if {$t != $t0} { lappend jobs [list $code $t $vdd [expr {0.9 * [ring::curve_f $curve $t]}]] }
}
set res [ring::freqs $jobs 2]
set i 0
foreach t $temps_fit { dict set ffit $t [dict get [lindex $res $i] f]; incr i }
foreach t $temps_cmp {
    if {$t == $t0} { dict set fcmp $t $ftrim; continue }
    dict set fcmp $t [dict get [lindex $res $i] f]
    incr i
}

# ---- parameters from the block runs
set b  [expr {127.0 * $f0 / ($f127 - $f0)}]
set iu [expr {$i27 / ($b + 64.0)}]

# C at the trimmed code: its value from the trim at 27 C, since the frequency is not linear in the
# code and codes 0 and 127 alone left the model 0.3 % off there
set c0 [expr {$n_tail * $iu * ($b + $code) / ($ftrim * $vsw0)}]

# ln C(T)/c0 at the three temperatures of the ring's own
set xs {}; set ys {}
foreach t $temps_fit {
    set dt [expr {$t - $t0}]
    set it [expr {$n_tail * $iu * exp($i_a1 * $dt + $i_a2 * $dt * $dt) * ($b + $code)}]
    set vt [expr {$vsw0 * (1.0 + $vsw_b1 * $dt + $vsw_b2 * $dt * $dt)}]
    lappend xs $dt
    lappend ys [expr {log($it / ([dict get $ffit $t] * $vt) / $c0)}]
}
lassign [fit3 $xs $ys] c_c1 c_c2 c_c3

set params [file join $dir "params_$corner.txt"]
set fh [open $params w]
puts $fh "# ht_ring_model parameters, corner $corner, written by benches/model.tcl"
foreach {n v} [list vdd0 $vdd n_tail $n_tail iu $iu b $b i_a1 $i_a1 i_a2 $i_a2 i_kv $i_kv \
                   vsw0 $vsw0 vsw_b1 $vsw_b1 vsw_b2 $vsw_b2 vsw_kv $vsw_kv c0 $c0 c_c1 $c_c1 c_c2 $c_c2 c_c3 $c_c3] {
    puts $fh [format "%s = %.9g" $n $v]
}
close $fh

# ---- the model in Icarus at the compared points
set root $ring::root
set vvp [file join $dir model_tb.vvp]
if {[catch {exec iverilog -g2012 -s ht_ring_model_tb -DHT_PARAMS="$params" -o $vvp \
        [file join $root model ht_ring_model.sv] [file join $root model ht_ring_model_tb.sv] 2>@1} msg]} {
    error "bench: iverilog failed: $msg"
}
set worst 0.0
foreach t $temps_cmp {
    if {[catch {exec vvp -n $vvp +temp=$t +vdd=$vdd +code=$code} out]} {
        error "bench: the model failed at $t C: $out"
    }
    set m [dict create]
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)$} $line -> n v]} { dict set m $n $v }
    }
    foreach n {f_hz f_clk stopped_edges} {
        if {![dict exists $m $n]} { error "bench: no $n from the model at $t C: $out" }
    }
    if {[dict get $m stopped_edges] != 0} { error "bench: the stopped model clocked at $t C" }
    set fm [dict get $m f_clk]
    if {abs($fm / [dict get $m f_hz] - 1.0) > 1e-4} { error "bench: clk_ring is not at f_hz at $t C" }
    set ft [dict get $fcmp $t]
    set e [expr {100.0 * ($fm / $ft - 1.0)}]
    ring::say [format "T=%4d C code %d: model %.6g Hz, ring %.6g Hz, error %+.3f %%" $t $code $fm $ft $e]
    set worst [expr {max($worst, abs($e))}]
}
ring::figure freq_error_pct $worst
ring::figure code $code
ring::figure dac_b $dac_b
ring::figure b_ring $b
ring::figure vsw0_mv [expr {1e3 * $vsw0}]
ring::figure i_tc_pct [expr {100.0 * $i_a1}]
ring::figure vsw_tc_pct [expr {100.0 * $vsw_b1}]
ring::figure c_tc_pct [expr {100.0 * $c_c1}]
ring::figure c0_ff [expr {1e15 * $c0}]
