# Wake from power-down

source [file join [file dirname [info script]] lib ring.tcl]
set vdd [ring::env SIGNOFF_VDD]
set temp [ring::env SIGNOFF_TEMP]
set corner [ring::env SIGNOFF_CORNER]
set k 4
set code 64
set band_pct 0.078

# Read the wake time from the counter's RTL
set fh [open [file join $ring::root rtl ht_counter.sv]]
set rtl [read $fh]
close $fh
if {![regexp {parameter\s+int\s+WAKE\s*=\s*([0-9]+)} $rtl -> wake]} {
    error "wake: no WAKE parameter in rtl/ht_counter.sv"
}

# Write one run: clk_ref rises at 0.5 us + n us; each start pulse spans the rising edge that it names
proc wake_body {vdd temp k code t_rst starts auto_pd_at t_end ic dat} {
    set go "0 0"
    foreach t $starts {
        set up [expr {($t - 0.5) * 1e-6}]
        set down [expr {($t + 0.5) * 1e-6}]
        append go " $up 0 [expr {$up + 1e-9}] $vdd $down $vdd [expr {$down + 1e-9}] 0"
    }
    set auto "0 0"
    if {$auto_pd_at > 0} {
        set t [expr {$auto_pd_at * 1e-6}]
        set auto "0 0 $t 0 [expr {$t + 1e-9}] $vdd"
    } else {
        set auto "0 $vdd"
    }
    set supply [expr {$ic eq "" ? "PWL(0 0 1u $vdd)" : $vdd}]
    set outs {}
    for {set i 19} {$i >= 0} {incr i -1} { lappend outs c$i }
    return "[ring::cosim_includes]
.temp $temp
VDD VDD 0 $supply
Vref clk_ref 0 PULSE(0 $vdd 0.5u 1n 1n 0.499u 1u)
Vrst rst_n 0 PWL(0 0 [expr {$t_rst * 1e-6}] 0 [expr {$t_rst * 1e-6 + 1e-9}] $vdd)
Vgo start 0 PWL($go)
Vauto auto_pd 0 PWL($auto)
Vk3 k3 0 [expr {($k >> 3) & 1 ? $vdd : 0}]
Vk2 k2 0 [expr {($k >> 2) & 1 ? $vdd : 0}]
Vk1 k1 0 [expr {($k >> 1) & 1 ? $vdd : 0}]
Vk0 k0 0 [expr {$k & 1 ? $vdd : 0}]
[ring::trim_sources $code]
Xcore VDD 0 t6 t5 t4 t3 t2 t1 t0 clk_ring en ht_core
Xcnt VDD 0 clk_ref rst_n start auto_pd k3 k2 k1 k0 clk_ring $outs busy done fault en ht_counter_cosim
Xrd $outs VDD cnt ht_count
$ic
.control
save v(clk_ring) v(clk_ref) v(start) v(en) v(done) v(cnt)
tran 5n ${t_end}u 0 50n
set wr_singlescale
set wr_vecnames
wrdata $dat v(clk_ring) v(clk_ref) v(start) v(en) v(done) v(cnt)
rusage all
.endc"
}

# Read the waveform of a run: its rows as lists of time and the saved nodes
proc wake_rows {dat} {
    set fh [open $dat]
    set head [string tolower [join [gets $fh] " "]]
    set rows {}
    while {[gets $fh line] >= 0} {
        if {[llength $line] == [llength $head]} { lappend rows $line }
    }
    close $fh
    if {[llength $rows] < 100} { error "wake: $dat has [llength $rows] rows" }
    if {$head ne "time v(clk_ring) v(clk_ref) v(start) v(en) v(done) v(cnt)"} {
        error "wake: unexpected columns in $dat: $head"
    }
    return $rows
}

proc value_at {rows col t} {
    foreach row $rows {
        if {[lindex $row 0] >= $t} { return [lindex $row $col] }
    }
    error "wake: the run ends before [expr {$t * 1e6}] us"
}

# Find the window that a start pulse opens: the clk_ref edge that takes start, then `offset` edges on
proc window {rows ref from offset k vdd} {
    set taken -1
    for {set i 0} {$i < [llength $ref]} {incr i} {
        set t [lindex $ref $i]
        if {$t >= $from && [value_at $rows 3 $t] > $vdd / 2} { set taken $i; break }
    }
    if {$taken < 0} { error "wake: no clk_ref edge takes start after [expr {$from * 1e6}] us" }
    set open [expr {$taken + $offset}]
    set close [expr {$open + (1 << $k)}]
    if {$close >= [llength $ref]} { error "wake: the run ends before the window closes" }
    return [list [lindex $ref $open] [lindex $ref $close]]
}

# Mean ring period over a window, and the ring edges in it
proc mean_period {edges t0 t1} {
    set in [lmap t $edges {expr {$t >= $t0 && $t < $t1 ? $t : [continue]}}]
    if {[llength $in] < 10} { error "wake: [llength $in] ring edges in the window" }
    return [list [expr {([lindex $in end] - [lindex $in 0]) / ([llength $in] - 1)}] [llength $in]]
}

# Check that en rose at the edge that took start, which places the window after the wake
proc check_en {rows ref from vdd name} {
    set taken ""
    foreach t $ref {
        if {$t >= $from && [value_at $rows 3 $t] > $vdd / 2} { set taken $t; break }
    }
    set rise [lmap t [ring::rising $rows 4 $vdd] {expr {$t >= $from ? $t : [continue]}}]
    if {$taken eq "" || ![llength $rise] || abs([lindex $rise 0] - $taken) > 50e-9} {
        error "wake: en did not rise at the clk_ref edge that took start ($name)"
    }
}

# Check the count that done shows against the ring edges in the window
proc check_count {rows t_read edges name} {
    set count [expr {round([value_at $rows 6 $t_read])}]
    if {abs($count - $edges) > 1} {
        error "wake: $name window counted $count against $edges ring edges: the window was misplaced"
    }
    return $count
}

# Time from en's rise until blocks of sixteen ring periods stay within the band of the period
proc settle_time {rows edges period band_pct t_stop vdd} {
    set t_en [lindex [ring::rising $rows 4 $vdd] end]
    set after [lmap t $edges {expr {$t > $t_en && $t < $t_stop ? $t : [continue]}}]
    set settled $t_en
    for {set i 0} {$i + 16 < [llength $after]} {incr i 16} {
        set p [expr {([lindex $after [expr {$i + 16}]] - [lindex $after $i]) / 16.0}]
        if {abs($p / $period - 1.0) * 100.0 > $band_pct} { set settled [lindex $after [expr {$i + 16}]] }
    }
    return [expr {($settled - $t_en) * 1e6}]
}

# Always-on window, 100 us of power-down, then the wake and a window
set t2 129.5
set t_close [expr {$t2 + $wake + 1 + (1 << $k)}]
set t_end [expr {$t_close + 0.3}]
puts stderr "wake: always-on window, power-down from done near 27.5 us, wake at $t2 us, WAKE $wake cycles"
set dat [file join [ring::env SIGNOFF_DIR] wake.dat]
set body [wake_body $vdd $temp $k $code 4 [list 6.5 $t2] 24.2 $t_end "" $dat]
set log [lindex [ring::run_decks [list [ring::deck wake $body]]] 0]
ring::parse $log {}
set rows [wake_rows $dat]
set ref [ring::rising $rows 2 $vdd]
set ring_edges [ring::rising $rows 1 $vdd]
lassign [window $rows $ref 5e-6 1 $k $vdd] a0 a1
lassign [window $rows $ref [expr {($t2 - 0.5) * 1e-6}] [expr {$wake + 1}] $k $vdd] w0 w1
lassign [mean_period $ring_edges $a0 $a1] p_on n_on
lassign [mean_period $ring_edges $w0 $w1] p_wake n_wake
check_count $rows 28.0e-6 $n_on "the always-on"
check_en $rows $ref [expr {($t2 - 0.5) * 1e-6}] $vdd "the wake"
set high [lmap row $rows {expr {[lindex $row 0] > 30e-6 && [lindex $row 0] < ($t2 - 0.5) * 1e-6 && [lindex $row 1] > $vdd / 2 ? 1 : [continue]}}]
if {[llength $high]} { error "wake: clk_ring high while the core was down" }
set error_pct [expr {abs($p_wake / $p_on - 1.0) * 100.0}]
set settle [settle_time $rows $ring_edges $p_wake $band_pct $w1 $vdd]
puts stderr [format "wake: always-on period %.3f ns, after the wake %.3f ns (%.4f %%), settled %.2f us after en" \
    [expr {$p_on * 1e9}] [expr {$p_wake * 1e9}] $error_pct $settle]
set worst $error_pct

# Forced states at the slow corner: the reference's nodes at VSS, then at VDD, at the end of power-down
if {$corner eq "ss"} {
    set nodes {xcore.xiref.pg xcore.xiref.pc xcore.xiref.x1 xcore.xiref.x2 xcore.xiref.x3 xcore.xiref.ng
        xcore.xiref.a1 xcore.xiref.a2 xcore.xiref.a3 xcore.xiref.rs xcore.xiref.rd xcore.xiref.vg
        xcore.xiref.s xcore.xiref.se xcore.nbias xcore.vswref xcore.vpb}
    set decks {}
    set dats {}
    foreach level [list 0 $vdd] {
        set ic ".ic [join [lmap n $nodes {string cat "v($n)=$level"}]]"
        set t_close [expr {3.5 + $wake + 1 + (1 << $k)}]
        set dat [file join [ring::env SIGNOFF_DIR] wake_ic$level.dat]
        lappend dats $dat
        set body [wake_body $vdd $temp $k $code 1 [list 3.5] 0 [expr {$t_close + 0.3}] $ic $dat]
        lappend decks [ring::deck wake_ic$level $body]
    }
    puts stderr "wake: two runs from the reference's nodes forced to VSS and to VDD"
    foreach log [ring::run_decks $decks 2] dat $dats level [list vss vdd] {
        ring::parse $log {}
        set rows [wake_rows $dat]
        set ref [ring::rising $rows 2 $vdd]
        set ring_edges [ring::rising $rows 1 $vdd]
        lassign [window $rows $ref 2e-6 [expr {$wake + 1}] $k $vdd] w0 w1
        lassign [mean_period $ring_edges $w0 $w1] p_forced n_forced
        check_en $rows $ref 2e-6 $vdd "forced to $level"
        set e [expr {abs($p_forced / $p_on - 1.0) * 100.0}]
        set s [settle_time $rows $ring_edges $p_forced $band_pct $w1 $vdd]
        puts stderr [format "wake: from %s, period %.3f ns (%.4f %%), settled %.2f us after en" $level [expr {$p_forced * 1e9}] $e $s]
        ring::figure period_error_${level}_pct $e
        ring::figure settle_${level}_us $s
        set worst [expr {max($worst, $e)}]
        set settle [expr {max($settle, $s)}]
    }
}

# Report
ring::figure wake_cycles $wake
ring::figure period_on_ns [expr {$p_on * 1e9}]
ring::figure period_wake_ns [expr {$p_wake * 1e9}]
ring::figure settle_us $settle
ring::figure wake_margin_us [expr {$wake - $settle}]
ring::figure period_error_pct $worst
