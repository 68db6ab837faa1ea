# Ring readings for the command benches

namespace eval ring {
    variable root   [file normalize [file join [file dirname [info script]] .. ..]]
    variable f_ref  1.0e6
    variable k_trim 8          ;# window of the trim readout: 2^8 reference cycles
    variable settle 0.5e-6     ;# settle after the operating point, s
    variable cycles 16         ;# ring cycles in a frequency reading
    variable nrun   0
    variable log    ""
}

proc ring::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "bench: $name is not set (run the bench through signoff)"
    }
    return $::env($name)
}

proc ring::say {msg} {
    variable log
    if {$log eq ""} {
        set log [open [file join [env SIGNOFF_DIR] bench.log] a]
    }
    puts $log $msg
    flush $log
}

# The trim code on t6..t0, as logic levels of VDD (ht_code, benches/lib/conversion.sp).
proc ring::trim_sources {code} {
    return "Xcode VDD t6 t5 t4 t3 t2 t1 t0 ht_code code=$code"
}

# Write one deck (the body is what stands between the includes and .end); returns its path.
proc ring::deck {tag body} {
    variable nrun
    variable root
    incr nrun
    set deck [file join [env SIGNOFF_DIR] "$tag.$nrun.sp"]
    set f [open $deck w]
    puts $f "* hortherm bench run $tag.$nrun"
    puts $f ".include [env SIGNOFF_HEADER]"
    puts $f ".include [env SIGNOFF_NETLIST]"
    puts $f ".include $root/cells/hortherm.spice"
    puts $f ".include $root/benches/lib/conversion.sp"
    puts $f $body
    puts $f ".end"
    close $f
    return $deck
}

# Read a run's log: its "name = value" lines as a dict. Fails on any ngspice error or when an
# expected figure is missing.
proc ring::parse {out expect} {
    set res [dict create]
    set fh [open $out]
    while {[gets $fh line] >= 0} {
        if {[regexp -nocase {error|singular|timestep too small|failed} $line]} {
            close $fh
            error "bench: ngspice reported '$line' in $out"
        }
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)} $line -> n v]} {
            dict set res [string tolower $n] $v
        }
    }
    close $fh
    foreach e $expect {
        if {![dict exists $res $e]} { error "bench: no '$e' in $out" }
    }
    return $res
}

# Run decks, up to `jobs` at once (one thread each); returns their logs in order. Runs beside the
# first go at a lower priority, so that they take only cores that the other benches leave idle.
proc ring::run_decks {decks {jobs 1}} {
    set logs {}
    for {set i 0} {$i < [llength $decks]} {incr i $jobs} {
        set pipes {}
        set nice {}
        foreach deck [lrange $decks $i [expr {$i + $jobs - 1}]] {
            set out "[file rootname $deck].log"
            lappend logs $out
            lappend pipes [list [open "|$nice ngspice -b -o $out $deck 2>@1" r] $deck $out]
            set nice {nice -n 10}
        }
        foreach p $pipes {
            lassign $p fh deck out
            read $fh
            if {[catch {close $fh} msg]} {
                error "bench: ngspice failed on $deck: $msg (see $out)"
            }
        }
    }
    return $logs
}

proc ring::ngspice {tag body expect} {
    set deck [deck $tag $body]
    return [parse [lindex [run_decks [list $deck]] 0] $expect]
}

# The ring's frequency at (code, temp, vdd) as a dict of f, vrep, vswref, vbp and idd. fexp, the
# lowest frequency expected, sets the run's length.
proc ring::freq {code temp vdd {fexp 6e6} {extra ""}} {
    return [lindex [freqs [list [list $code $temp $vdd $fexp]] 1 $extra] 0]
}

# Read a run's figures, or the empty string when the ring was slower than its run
proc ring::freq_read {out} {
    if {[catch {parse $out {fr vrep vswref vbp idd}} r]} {
        if {![regexp {measure +tb .*out of interval} $r]} { error $r }
        return ""
    }
    return $r
}

# Key of a frequency read: a hash of its body and of every file that its deck includes, comments
# left out, so that two benches of one run that read the same part at the same point share it.
proc ring::read_key {body} {
    variable root
    variable files_hash
    if {![info exists files_hash]} {
        package require sha1
        set text ""
        foreach path [list [env SIGNOFF_HEADER] [env SIGNOFF_NETLIST] \
                          [file join $root cells hortherm.spice] [file join $root benches lib conversion.sp]] {
            set fh [open $path]
            foreach line [split [read $fh] \n] {
                if {![string match {\**} $line]} { append text $line \n }
            }
            close $fh
        }
        set files_hash [sha1::sha1 -hex $text]
    }
    return [sha1::sha1 -hex "$files_hash\n$body"]
}

# The read cache: build/reads/KEY holds a read's figures; KEY.lock marks a read under way in another
# bench, which this one then waits for instead of running it again.
proc ring::cache_file {key} {
    variable root
    set dir [file join $root build reads]
    file mkdir $dir
    return [file join $dir $key]
}

proc ring::cache_get {key} {
    set path [cache_file $key]
    if {![file exists $path]} { return "" }
    set fh [open $path]
    set r [read $fh]
    close $fh
    return $r
}

proc ring::cache_claim {key} {
    if {[catch {open "[cache_file $key].lock" {WRONLY CREAT EXCL}} fh]} { return 0 }
    puts $fh [pid]
    close $fh
    return 1
}

proc ring::cache_put {key r} {
    set path [cache_file $key]
    set fh [open "$path.[pid]" w]
    puts $fh $r
    close $fh
    file rename -force "$path.[pid]" $path
    file delete "$path.lock"
}

# Wait for a read that another bench holds; gives up when its holder has ended without it
proc ring::cache_wait {key} {
    set lock "[cache_file $key].lock"
    while {[set r [cache_get $key]] eq ""} {
        if {[catch {open $lock} fh]} { return [cache_get $key] }
        set holder [string trim [read $fh]]
        close $fh
        if {$holder eq "" || ![file exists /proc/$holder]} { return "" }
        after 1000
    }
    return $r
}

# Several frequencies, njobs runs at once: jobs is a list of {code temp vdd fexp}. A ring slower than
# its fexp ends the run before its last crossing, so it runs again, alone, twice as long. A read that
# another bench of the same run has made, or is making, is taken from the read cache.
proc ring::freqs {jobs njobs {extra ""}} {
    set keys {}
    set mine {}
    set decks {}
    foreach j $jobs {
        lassign $j code temp vdd fexp
        set body [freq_body $code $temp $vdd $fexp $extra]
        set key [read_key $body]
        lappend keys $key
        if {[cache_get $key] eq "" && [cache_claim $key]} {
            lappend mine 1
            lappend decks [deck ring $body]
        } else {
            lappend mine 0
        }
    }
    set outs [run_decks $decks $njobs]
    set res {}
    foreach j $jobs key $keys own $mine {
        lassign $j code temp vdd fexp
        set r ""
        set from ""
        if {!$own} {
            set r [cache_wait $key]
            set from " (shared read)"
        }
        if {$r eq ""} {
            if {$own} {
                set out [lindex $outs 0]
                set outs [lrange $outs 1 end]
            } else {
                set out [lindex [run_decks [list [deck ring [freq_body $code $temp $vdd $fexp $extra]]]] 0]
            }
            set r [freq_read $out]
            if {$r eq ""} {
                say "freq code=$code temp=$temp vdd=$vdd: slower than [format %.3g $fexp] Hz, run again"
                set out [lindex [run_decks [list [deck ring [freq_body $code $temp $vdd [expr {$fexp / 2.0}] $extra]]]] 0]
                set r [freq_read $out]
                if {$r eq ""} { error "bench: the ring at code $code, $temp C, $vdd V is below [format %.3g [expr {$fexp / 2.0}]] Hz (see $out)" }
            }
            set r [dict create f [dict get $r fr] vrep [dict get $r vrep] vswref [dict get $r vswref] \
                vbp [dict get $r vbp] idd [dict get $r idd]]
            if {$own} { cache_put $key $r }
        }
        say [format "freq code=%d temp=%g vdd=%g: f=%.6g Hz vrep=%.4f vswref=%.4f vbp=%.4f idd=%.3g%s" \
            $code $temp $vdd [dict get $r f] [dict get $r vrep] [dict get $r vswref] [dict get $r vbp] \
            [dict get $r idd] $from]
        lappend res $r
    }
    return $res
}

proc ring::freq_body {code temp vdd fexp extra} {
    variable settle
    variable cycles
    set td [expr {$settle * 1e6}]
    set tstop [expr {$settle + ($cycles + 3) / $fexp}]
    set n2 [expr {2 * $cycles + 1}]
    set body ".temp $temp
VDD VDD 0 $vdd
[trim_sources $code]
Xdut VDD 0 t6 t5 t4 t3 t2 t1 t0 clk VDD ht_core
* the counter's clock pins: a few flops and the clock gate
Cclk clk 0 15f
* a 20 ns push on one side starts the ring from its balanced operating point
Ikick 0 xdut.ringp PULSE(0 2u 0 1n 1n 20n 1)
$extra
.control
save v(xdut.ringp) v(xdut.ringn) v(xdut.vrep) v(xdut.vswref) v(xdut.vbp) i(VDD)
tran 5n [format %.3gu [expr {$tstop * 1e6}]]
meas tran ta when v(xdut.ringp)=v(xdut.ringn) td=${td}u cross=1
meas tran tb when v(xdut.ringp)=v(xdut.ringn) td=${td}u cross=$n2
let fr = $cycles / (tb - ta)
echo \"fr = \$&fr\"
meas tran vrep avg v(xdut.vrep) from=${td}u
meas tran vswref avg v(xdut.vswref) from=${td}u
meas tran vbp avg v(xdut.vbp) from=${td}u
meas tran idd avg i(VDD) from=${td}u
rusage all
.endc"
    return $body
}

# Equivalent count of one conversion over 2^k reference cycles, as the counter would read it.
proc ring::count_of {f k} {
    variable f_ref
    return [expr {int(floor($f * (2 ** $k) / $f_ref))}]
}

# The ring's frequency at code at 27 C and vdd, each code read once a run (the trim search's reads
# are kept). The expected frequency scales the code-64 reading by the DAC's ratio, less 15 %; code
# 64's own is 75 % of the target (the slowest crossing reads 78 %; a slower part runs again).
proc ring::f_code {code vdd} {
    variable freqs
    if {![info exists freqs]} { set freqs [dict create] }
    if {![dict exists $freqs $code]} {
        set fexp 7.5e6
        if {[dict exists $freqs 64]} {
            set fexp [expr {0.85 * [dict get $freqs 64] * (128.0 + $code) / 192.0}]
        }
        dict set freqs $code [dict get [freq $code 27 $vdd $fexp] f]
    }
    return [dict get $freqs $code]
}

# Trim search at 27 C and the corner's supply, through trim/trim.tcl; returns its dict plus the
# frequency at the chosen code (f_trim) and at code 64 (f_64).
proc ring::trim {vdd} {
    variable root
    variable k_trim
    source [file join $root trim trim.tcl]
    proc readout {vdd code} {
        variable k_trim
        set f [f_code $code $vdd]
        puts stderr [format "trim: code %d reads %.4f MHz" $code [expr {$f / 1e6}]]
        return [count_of $f $k_trim]
    }
    set r [ht::trim [list ring::readout $vdd] $k_trim]
    set code [dict get $r code]
    dict set r f_trim [f_code $code $vdd]
    dict set r f_64 [f_code 64 $vdd]
    say "trim at vdd=$vdd: code $code, reads [dict get $r reads]"
    return $r
}

# The code a part runs at: the trim search's, or the best code of a part that the search rejects as
# out of range (row 3's figure then shows the miss). Any other failure of the search fails the bench.
proc ring::trimmed_code {vdd} {
    if {[catch {trim $vdd} r]} {
        if {![regexp {best code ([0-9]+) reads} $r -> code]} { error $r }
        say "trim search rejected the part: $r; its best code $code is used"
        puts stderr "bench: trim search rejected the part, best code $code"
        return $code
    }
    return [dict get $r code]
}

# The nominal curve, model/nominal_curve.csv: lists of temperature (C) and frequency (Hz).
proc ring::curve {} {
    variable root
    set path [file join $root model nominal_curve.csv]
    if {![file exists $path]} { error "bench: no nominal curve at $path (make curve)" }
    set ts {}
    set fs {}
    set fh [open $path]
    while {[gets $fh line] >= 0} {
        if {[string match "#*" $line] || [string match "temp*" $line] || $line eq ""} continue
        lassign [split $line ,] t f
        lappend ts $t
        lappend fs $f
    }
    close $fh
    if {[llength $ts] < 2} { error "bench: the nominal curve at $path has no rows" }
    return [list $ts $fs]
}

# Linear interpolation of y(x) in a table whose xs rise; an x outside the table fails: it is never
# clamped (it would hide errors at both ends of the range).
proc ring::interp {xs ys x what} {
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x0 [lindex $xs [expr {$i - 1}]]
        set x1 [lindex $xs $i]
        if {$x >= $x0 && $x <= $x1} {
            set y0 [lindex $ys [expr {$i - 1}]]
            return [expr {$y0 + ([lindex $ys $i] - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    error "bench: $what $x lies outside the nominal curve ([lindex $xs 0] .. [lindex $xs end])"
}

# Reading: T = N^-1(f), and the curve's frequency at t, N(t).
proc ring::reading {curve f} {
    lassign $curve ts fs
    return [interp $fs $ts $f "frequency (Hz)"]
}

# A bench's reading: beyond the curve's ends it is extrapolated in ln f from the end segment and
# said in the log, so that a part far off reads as a large error, never as a crash or a clamp
proc ring::reading_or_beyond {curve f} {
    lassign $curve ts fs
    if {$f >= [lindex $fs 0] && $f <= [lindex $fs end]} { return [reading $curve $f] }
    set i [expr {$f < [lindex $fs 0] ? 0 : [llength $fs] - 2}]
    lassign [lrange $ts $i [expr {$i + 1}]] t0 t1
    lassign [lrange $fs $i [expr {$i + 1}]] f0 f1
    set t [expr {$t0 + ($t1 - $t0) * log($f / $f0) / log($f1 / $f0)}]
    say [format "reading beyond the nominal curve: f=%.6g Hz reads %.1f C by extrapolation" $f $t]
    puts stderr [format "bench: %.4f MHz lies beyond the nominal curve, read as %.1f C" [expr {$f / 1e6}] $t]
    return $t
}
proc ring::curve_f {curve t} {
    lassign $curve ts fs
    return [interp $ts $fs $t "temperature (C)"]
}

# The nominal curve's slope d ln N / dT at temperature t, 1/C, from its two neighbouring points.
proc ring::slope {curve t} {
    lassign $curve ts fs
    set n [llength $ts]
    for {set i 1} {$i < $n} {incr i} {
        if {$t <= [lindex $ts $i]} break
    }
    if {$i >= $n} { set i [expr {$n - 1}] }
    set t0 [lindex $ts [expr {$i - 1}]]
    set t1 [lindex $ts $i]
    set f0 [lindex $fs [expr {$i - 1}]]
    set f1 [lindex $fs $i]
    return [expr {log($f1 / $f0) / ($t1 - $t0)}]
}

# Include line for a whole-circuit deck with the counter co-simulated: ht_counter_cosim, its $ROOT
# filled in and the copy written into the run's folder (ring::deck already includes the conversion
# stimulus). The run's cells must hold ht_counter (for ht_counter_load).
proc ring::cosim_includes {} {
    variable root
    set fh [open [file join $root benches cosim ht_counter_cosim.sp]]
    set text [string map [list {$ROOT} $root] [read $fh]]
    close $fh
    set copy [file join [env SIGNOFF_DIR] ht_counter_cosim.sp]
    set fh [open $copy w]
    puts -nonewline $fh $text
    close $fh
    return ".include $copy"
}

# ht_core's ports and the lines of its body, from cells/hortherm.spice
proc ring::core_parts {} {
    variable root
    set fh [open [file join $root cells hortherm.spice]]
    set text [read $fh]
    close $fh
    if {![regexp {(?wi)^\.subckt\s+ht_core\s+(.*?)\n(.*?)^\.ends\s+ht_core} $text -> ports body]} {
        error "bench: no ht_core in cells/hortherm.spice"
    }
    set ports [regsub -all {\s+} [string trim $ports] " "]
    if {[lindex $ports 0] ne "VDD"} { error "bench: ht_core's first port is not VDD" }
    return [list $ports [split $body \n]]
}

# Split ht_core's supply: each block's VDD pin on a port of its own
proc ring::split_core {} {
    lassign [core_parts] ports body
    set blocks {}
    set lines {}
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] > 2 && [string match -nocase x* [lindex $words 0]] && [lindex $words 1] eq "VDD"} {
            set name [string tolower [lindex $words 0]]
            lappend blocks $name
            set line [join [lreplace $words 1 1 "VDD_$name"]]
        }
        lappend lines $line
    }
    set supplies {}
    foreach b $blocks { lappend supplies "VDD_$b" }
    return [list $blocks ".subckt ht_core_split $supplies [lrange $ports 1 end]\n[join $lines \n]\n.ends ht_core_split"]
}

# ht_core cut at one net: the driving block's pin moves to NET_drive, every other pin stays on NET,
# and both come out as the last two ports of ht_core_cut (NET_drive NET), so that a bench can put a
# source in series there with each side keeping its own load
proc ring::cut_core {block net} {
    lassign [core_parts] ports body
    set lines {}
    set found 0
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] $block]} {
            set pins [lsearch -all -exact $words $net]
            if {[llength $pins] != 1} { error "bench: $block has [llength $pins] pins on $net" }
            set line [join [lreplace $words $pins $pins "${net}_drive"]]
            incr found
        }
        lappend lines $line
    }
    if {$found != 1} { error "bench: no instance $block in ht_core" }
    return ".subckt ht_core_cut $ports ${net}_drive $net\n[join $lines \n]\n.ends ht_core_cut"
}

# List the rising crossings of column col through vdd/2, interpolated
proc ring::rising {rows col vdd} {
    set th [expr {$vdd / 2.0}]
    set out {}
    set prev [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        set a [lindex $prev $col]
        set b [lindex $row $col]
        if {$a < $th && $b >= $th} {
            set t0 [lindex $prev 0]
            lappend out [expr {$t0 + ([lindex $row 0] - $t0) * ($th - $a) / ($b - $a)}]
        }
        set prev $row
    }
    return $out
}

# The ring's frequency in n slices of `width` seconds from `first`, from its rising edges: in each
# slice, the edges' count less one over the time from the first to the last. A slice with fewer than
# three edges fails.
proc ring::slices {edges first width n} {
    set fs {}
    for {set i 0} {$i < $n} {incr i} {
        set t0 [expr {$first + $i * $width}]
        set t1 [expr {$t0 + $width}]
        set in [lmap t $edges {expr {$t >= $t0 && $t < $t1 ? $t : [continue]}}]
        if {[llength $in] < 3} { error "bench: [llength $in] ring edges in the slice from [expr {$t0 * 1e6}] us" }
        lappend fs [expr {([llength $in] - 1) / ([lindex $in end] - [lindex $in 0])}]
    }
    return $fs
}

# Spread of several frequencies: max - min against their mean, %
proc ring::spread_pct {fs} {
    if {[llength $fs] < 2} { error "bench: a spread needs two frequencies or more" }
    set mean [expr {[tcl::mathop::+ {*}$fs] / [llength $fs]}]
    return [expr {100.0 * ([tcl::mathfunc::max {*}$fs] - [tcl::mathfunc::min {*}$fs]) / $mean}]
}

# Print a figure for the sign-off command.
proc ring::figure {name value} {
    puts [format "%s = %.6g" $name $value]
    say [format "figure %s = %.6g" $name $value]
}
