# Replica loop margin

source [file join [file dirname [info script]] lib ring.tcl]
source [file join [file dirname [info script]] lib margin.tcl]
set vdd [ring::env SIGNOFF_VDD]
set temp [ring::env SIGNOFF_TEMP]

# Find the code this part runs at
puts stderr "loop: trim search at 27 C, $vdd V"
set trimmed [ring::trimmed_code $vdd]
ring::figure code_trimmed $trimmed

# Cut ht_core at vbp, between ht_rbamp's output and the loads
# The ring's and the replica's load gates stay on the loads' side and ht_rbamp's own compensation on
# its side, so both sides carry their closed-loop load; clk_ring drives the counter's clock pins.
set core [ring::cut_core Xamp vbp]
set decks {}
set tags {}
foreach {tag code} [list code0 0 code64 64 code127 127 trimmed $trimmed] {
    lappend tags $tag
    lappend decks [ring::deck loop_$tag ".temp $temp
$core
.include $ring::root/build/ht_counter_load.spice
VDD VDD 0 $vdd
[ring::trim_sources $code]
Xdut VDD 0 t6 t5 t4 t3 t2 t1 t0 clk VDD vbp_drive vbp ht_core_cut
Xload VDD 0 clk ht_counter_load
Vz vbp vbp_drive dc 0 ac 0
Iz 0 vbp dc 0 ac 0
.control
[margin::control vbp_drive vbp $tag]
rusage all
.endc"]
}

# Run the four codes, two at a time
puts stderr "loop: return ratio at codes 0, 64, 127 and $trimmed"
set margins [dict create]
foreach tag $tags out [ring::run_decks $decks 2] {
    set r [ring::parse $out [list pm_$tag fu_$tag lf_gain_$tag vm_$tag]]
    foreach name {pm fu lf_gain vm} {
        ring::figure ${name}_$tag [dict get $r ${name}_$tag]
    }
    dict set margins $tag [dict get $r pm_$tag]
}

# Report the worst
lassign [margin::worst $margins] tag pm
puts stderr "loop: worst margin [format %.1f $pm] deg ($tag)"
ring::figure phase_margin_deg $pm
