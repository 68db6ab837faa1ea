# ht_ring layout: five delay stages and the replica stage, from the kit's device generators
# Ports: VDD VSS vbn vbnc vbp vrep outp outn (labelled on metal in the top cell)
#
# Run in batch by `make layout`: magic -dnull -noconsole -rcfile <sky130A.magicrc> layout/ht_ring.tcl
# Writes build/ht_ring.gds. Units are um; devices come from magic::gencell (sky130), wires are
# explicit rectangles.
#
# Floor plan: six stage columns in a row, S1 S2 S3 R S4 S5 (the replica among the ring's stages), the
# stage drawn by one procedure, with a dummy column at each end. In a column, bottom to top: tail
# units Mt, their cascodes Mc, the input pair, the node capacitors (pfet_01v8_lvt XA, then
# pfet_01v8 XQ, each output's two in one n-well on that output, gates on a VDD bus), the loads
# (two fingers each, in the VDD n-well across the row); the converter's dummy loads (stages 1-4)
# sit in a row above. Layers: li and metal1 in the devices, metal1 rails and gate buses across the
# row, metal2 for the verticals inside a column, metal3 for the links between stages.

set out [file join [pwd] build ht_ring.gds]
if {[info exists env(HT_RING_GDS)]} { set out $env(HT_RING_GDS) }

# ---- device sizes (cells/ht_ring.spice) --------------------------------------------------------
set Wt 1.0;   set Lt 2.0     ;# tail unit Mt
set Wc 1.0;   set Lc 0.5     ;# tail cascode Mc
set Wp 2.0;   set Lp 0.5     ;# input pair
set Wa 4.67;  set La 4.67    ;# node capacitor, pfet_01v8_lvt
set Wq 3.3;   set Lq 3.3     ;# node capacitor, pfet_01v8
set Wl 1.3;   set Ll 2.85    ;# load (pfet_01v8_lvt), drawn as two fingers of Wl/2
set nl 2
set Wd 1.0;   set Ld 0.5     ;# converter dummy
set CW 18.4                  ;# column pitch (the two outputs' capacitor wells 1.27 apart)
set DW 4.4                   ;# dummy column width

# ---- geometry of the generated devices (guard ring, its metal1 on the rail side) ---------------
# nfet (botc 0): channel 0.155 below the origin; gate pad W/2 + 0.275 above the channel centre; ring
# metal1 W/2 + 0.475 below it; ring outside W/2 + 0.56 below, W/2 + 0.87 above. pfet (topc 0):
# channel 0.18 above the origin; gate pad W/2 + 0.32 below; ring metal1 W/2 + 0.475 above; n-well
# W/2 + 1.1 below and W/2 + 0.74 above, hw(L, nf) + 0.265 to the sides. One finger's source and
# drain at +-(L/2 + 0.145); two fingers' drain in the middle, sources at +-(L + 0.29).
set sn -0.155
set sp 0.18
proc sd {L} { return [expr {$L / 2.0 + 0.145}] }

# ---- drawing primitives -------------------------------------------------------------------------
set ox 0.0    ;# x offset of the column being drawn
proc rect {layer x1 y1 x2 y2} {
    global ox
    set x1 [expr {$x1 + $ox}]
    set x2 [expr {$x2 + $ox}]
    box [format %.3fum [g [expr {min($x1, $x2)}]]] [format %.3fum [g [expr {min($y1, $y2)}]]] \
        [format %.3fum [g [expr {max($x1, $x2)}]]] [format %.3fum [g [expr {max($y1, $y2)}]]]
    paint $layer
}
# a wire of width w from (x1,y1) to (x2,y2), horizontal or vertical
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}
# snap to the 5 nm grid (via centres first, so that their sides stay on it)
proc g {v} { return [expr {round($v / 0.005) * 0.005}] }
proc m1 {x1 y1 x2 y2} { wire metal1 0.23 $x1 $y1 $x2 $y2 }
proc m2 {x1 y1 x2 y2} { wire metal2 0.32 $x1 $y1 $x2 $y2 }
proc m3 {x1 y1 x2 y2} { wire metal3 0.30 $x1 $y1 $x2 $y2 }
proc m4 {x1 y1 x2 y2} { wire metal4 0.40 $x1 $y1 $x2 $y2 }
proc v1 {x y} {
    set x [g $x]
    set y [g $y]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc v2 {x y} {
    set x [g $x]
    set y [g $y]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc v3 {x y} {
    set x [g $x]
    set y [g $y]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
# a device from the kit's generator with its origin at (x, y); the generator puts its fixed bounding
# box's lower left corner (llx, lly from the origin) at the cursor box
proc dev {name gen x y llx lly args} {
    global ox
    set x [expr {$x + $ox + $llx}]
    set y [expr {$y + $lly}]
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sky130::$gen $name {*}$args
}
# nfet whose channel centre is at (x, c); pfet likewise (thin-oxide pfet_01v8 with lvt 0); nf fingers
proc hw {L nf} { return [expr {($nf * $L + ($nf - 1) * 0.29) / 2.0 + 0.715}] }
proc nfet {name x c W L {nf 1}} {
    global sn
    dev $name sky130_fd_pr__nfet_01v8 $x [expr {$c - $sn}] [expr {-[hw $L $nf]}] [expr {-$W / 2 - 0.63}] \
        w $W l $L nf $nf guard 1 viagb 100 botc 0 topc 1
}
proc pfet {name x c W L {nf 1} {lvt 1}} {
    global sp
    set gen [expr {$lvt ? "sky130_fd_pr__pfet_01v8_lvt" : "sky130_fd_pr__pfet_01v8"}]
    dev $name $gen $x [expr {$c - $sp}] [expr {-[hw $L $nf]}] [expr {-$W / 2 - 0.655}] \
        w $W l $L nf $nf guard 1 viagt 100 topc 0 botc 1
}
proc label_on {name layer x y} {
    global ox
    set x [expr {$x + $ox}]
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    port make
}

# ---- rows: channel centres (nfet rings 0.4 apart, a well 0.5 from an nfet ring, 1.27 between
# wells of other nets) --------------------------------------------------------------------------
set cA [expr {0.3 + $Wt / 2 + 0.56}]
set cB [expr {$cA + $Wt / 2 + 0.87 + 0.4 + 0.56 + $Wc / 2}]
set cC [expr {$cB + $Wc / 2 + 0.87 + 0.4 + 0.56 + $Wp / 2}]
set cD [expr {$cC + $Wp / 2 + 0.87 + 0.5 + 1.1 + $Wa / 2}]
set cE [expr {$cD + $Wa / 2 + 0.74 + 0.2 + 1.1 + $Wq / 2}]
set cG [expr {$cE + $Wq / 2 + 0.74 + 1.27 + 1.1 + $Wl / (2 * $nl)}]
set cF [expr {$cG + $Wl / (2 * $nl) + 0.74 + 0.5 + 0.56 + $Wd / 2}]
# VSS rails (ring metal1 of each nfet row), ring metal1 of the pfet rows, gate buses
foreach r {A B C F} W [list $Wt $Wc $Wp $Wd] { set rail$r [expr {[set c$r] - $W / 2 - 0.475}] }
set ringD [expr {$cD + $Wa / 2 + 0.475}]               ;# XA's ring: the node
set ringE [expr {$cE + $Wq / 2 + 0.475}]               ;# XQ's ring: the node
set railG [expr {$cG + $Wl / (2 * $nl) + 0.475}]       ;# the loads' ring: VDD
set bus_vbn  [expr {$cA + $Wt / 2 + 0.275}]
set bus_vbnc [expr {$cB + $Wc / 2 + 0.275}]
set pad_in   [expr {$cC + $Wp / 2 + 0.275}]
set bus_vddD [expr {$cD - $Wa / 2 - 0.32}]             ;# XA's gates: VDD
set bus_vddE [expr {$cE - $Wq / 2 - 0.32}]             ;# XQ's gates: VDD
set bus_vbp  [expr {$cG - $Wl / (2 * $nl) - 0.32}]
set pad_dum  [expr {$cF + $Wd / 2 + 0.275}]
set y_tail   [expr {($cB + $cC) / 2.0}]                ;# metal2 tail bus between the Mc and pair rows
# link tracks (metal3) over the XA row
set tracks {}
for {set i 0} {$i < 6} {incr i} { lappend tracks [expr {round(($cD - 2.1 + 0.85 * $i) * 100) / 100.0}] }

# ---- x lanes in a column (mirror-symmetric about CW/2) ------------------------------------------
set x_on  4.6                                   ;# outn vertical; outp at CW - x_on
set x_in  [expr {$x_on - 0.5}]                  ;# inp vertical; inn at CW - x_in
set x_p1  [expr {$x_on - [sd $Lp]}]             ;# XM1 (drain right); XM2 mirrored
set x_t   {2.9 7.1 11.3 15.5}                   ;# tail stacks
set x_vdd [expr {$CW - 0.8}]                    ;# VDD tie between the buses
proc mx {x} { global CW; return [expr {$CW - $x}] }

# ===== one stage column, at x offset x0; device names carry the stage's name =====================
load ht_ring
proc stage {S x0} {
    global ox
    foreach v {Wt Lt Wc Lc Wp Lp Wa La Wq Lq Wl Ll nl CW cA cB cC cD cE cG railA railB railC ringD
               ringE railG bus_vbn bus_vbnc bus_vbp bus_vddD bus_vddE pad_in y_tail x_on x_in x_p1
               x_t x_vdd} { global $v }
    set ox $x0
    # tails: Mt (source left to VSS, drain right), Mc above it (source right, drain left to the tail bus)
    set i 0
    foreach x $x_t {
        incr i
        nfet ${S}_Mt$i $x $cA $Wt $Lt
        nfet ${S}_Mc$i $x $cB $Wc $Lc
        set st [sd $Lt]
        set sc [sd $Lc]
        m1 [expr {$x - $st}] $cA [expr {$x - $st}] $railA
        v1 [expr {$x + $st}] $cA
        m2 [expr {$x + $st}] $cA [expr {$x + $st}] $cB
        m2 [expr {$x + $sc}] $cB [expr {$x + $st}] $cB
        v1 [expr {$x + $sc}] $cB
        v1 [expr {$x - $sc}] $cB
        m2 [expr {$x - $sc}] $cB [expr {$x - $sc}] $y_tail
    }
    m2 [expr {[lindex $x_t 0] - [sd $Lc]}] $y_tail [expr {[lindex $x_t end] - [sd $Lc]}] $y_tail
    # input pair: XM1 drain outn (right), XM2 drain outp (left); sources to the tail bus
    nfet ${S}_XM1 $x_p1 $cC $Wp $Lp
    nfet ${S}_XM2 [mx $x_p1] $cC $Wp $Lp
    foreach x [list [expr {$x_p1 - [sd $Lp]}] [mx [expr {$x_p1 - [sd $Lp]}]]] {
        v1 $x $cC
        m2 $x $y_tail $x $cC
    }
    # node capacitors, centred on the node's lane: source, drain and ring on the node, gate on VDD
    foreach side {n p} x [list $x_on [mx $x_on]] {
        pfet ${S}_XA$side $x $cD $Wa $La 1 1
        pfet ${S}_XQ$side $x $cE $Wq $Lq 1 0
        foreach k {-1 1} {
            m1 [expr {$x + $k * [sd $La]}] $cD [expr {$x + $k * [sd $La]}] $ringD
            m1 [expr {$x + $k * [sd $Lq]}] $cE [expr {$x + $k * [sd $Lq]}] $ringE
        }
        # one n-well for the node's two capacitors
        rect nwell [expr {$x - [hw $La 1] - 0.265}] [expr {$cD + $Wa / 2}] \
            [expr {$x + [hw $La 1] + 0.265}] [expr {$cE - $Wq / 2}]
    }
    # loads, two fingers: drain (middle) on the node, sources to VDD, gates on vbp
    foreach side {n p} x [list $x_on [mx $x_on]] {
        pfet ${S}_XMb$side $x $cG [expr {$Wl / $nl}] $Ll $nl 1
        foreach k {-1 1} {
            set xs [expr {$x + $k * ($Ll + 0.29)}]
            m1 $xs $cG $xs $railG
        }
    }
    # the nodes: a metal2 vertical from the pair's drain to the load's drain, via both capacitors' rings
    foreach x [list $x_on [mx $x_on]] {
        v1 $x $cC
        m2 $x $cC $x $cG
        v1 $x $ringD
        v1 $x $ringE
        v1 $x $cG
    }
    # rails and buses across the column
    foreach y [list $railA $railB $railC $railG $bus_vbn $bus_vbnc $bus_vbp $bus_vddD $bus_vddE] {
        m1 0 $y $CW $y
    }
    # input gates: a via beside each pad, its metal2 left to the top cell
    foreach x [list $x_in [mx $x_in]] {
        m1 $x $pad_in [expr {$x < $CW / 2 ? $x + 0.3 : $x - 0.3}] $pad_in
        v1 $x [expr {$pad_in + 0.05}]
    }
    # VSS rails tied at the column's left edge; VDD buses tied near its right edge
    m2 0.2 $railA 0.2 $railC
    foreach y [list $railA $railB $railC] { v1 0.2 $y }
    m2 $x_vdd $bus_vddD $x_vdd $railG
    foreach y [list $bus_vddD $bus_vddE $railG] { v1 $x_vdd $y }
    set ox 0.0
}

# ===== a dummy column at x offset x0 (every device shorted to its rail) ==========================
proc dummy {S x0} {
    global ox
    foreach v {Wt Lt Wc Lc Wp Lp Wa La Wq Lq Wl Ll nl DW cA cB cC cD cE cG railA railB railC railG
               bus_vddD bus_vddE} { global $v }
    set ox $x0
    set xd [expr {$DW / 2}]
    foreach r {A B C} W [list $Wt $Wc $Wp] L [list $Lt $Lc $Lp] {
        nfet ${S}_D$r $xd [set c$r] $W $L
        rect metal1 [expr {$xd - $L / 2 - 0.26}] [set rail$r] [expr {$xd + $L / 2 + 0.26}] \
            [expr {[set c$r] + $W / 2 + 0.39}]
    }
    # a load finger, tied to VDD
    pfet ${S}_DG $xd $cG [expr {$Wl / $nl}] $Ll 1 1
    rect metal1 [expr {$xd - $Ll / 2 - 0.26}] [expr {$cG - $Wl / (2 * $nl) - 0.435}] \
        [expr {$xd + $Ll / 2 + 0.26}] $railG
    foreach y [list $railA $railB $railC $railG] { m1 0 $y $DW $y }
    m2 0.2 $railA 0.2 $railC
    foreach y [list $railA $railB $railC] { v1 0.2 $y }
    set ox 0.0
}

# ===== the ring ===================================================================================
# columns: S1 S2 S3 R S4 S5, a dummy column at each end
set order {S1 S2 S3 R S4 S5}
proc col {s} { global order CW; return [expr {[lsearch $order $s] * $CW}] }
foreach s $order { stage $s [col $s] }
dummy DL [expr {-$DW}]
dummy DR [expr {6 * $CW}]
set xend [expr {6 * $CW}]
# row F: the converter's dummy loads on stages 1-4, and its rail across the row
m1 [expr {-$DW}] $railF [expr {$xend + $DW}] $railF
foreach s {S1 S2 S3 S4} i {1 2 3 4} {
    set x0 [col $s]
    foreach side {n p} x [list [expr {$x0 + $x_on}] [expr {$x0 + [mx $x_on]}]] {
        nfet XD$i$side $x $cF $Wd $Ld
        foreach k {-1 1} { m1 [expr {$x + $k * [sd $Ld]}] $cF [expr {$x + $k * [sd $Ld]}] $railF }
        m2 $x $cG $x $pad_dum
        v1 $x $pad_dum
    }
}
foreach s $order { v1 [expr {[col $s] + 0.2}] $railF; m2 [expr {[col $s] + 0.2}] $railC [expr {[col $s] + 0.2}] $railF }
# the loads' n-well (VDD) across the row
rect nwell [expr {-$DW}] [expr {$cG - $Wl / (2 * $nl) - 1.1}] [expr {$xend + $DW}] [expr {$cG + $Wl / (2 * $nl) + 0.74}]
# links on metal3: stage k's outp -> stage k+1's inp, outn -> inn; S5 back to S1 crossed
proc link {from to tp tn cross} {
    global x_on x_in tracks pad_in
    set yp [lindex $tracks $tp]
    set yn [lindex $tracks $tn]
    set fp [expr {[col $from] + [mx $x_on]}]
    set fn [expr {[col $from] + $x_on}]
    set ti [expr {[col $to] + $x_in}]
    set tj [expr {[col $to] + [mx $x_in]}]
    # from outp to the gate that it drives, and from outn
    if {$cross} { set gp $tj; set gn $ti } else { set gp $ti; set gn $tj }
    foreach f [list $fp $fn] g [list $gp $gn] y [list $yp $yn] {
        v2 $f $y
        m3 $f $y $g $y
        v2 $g $y
        m2 $g $pad_in $g $y
    }
    return [list $yp $yn $fp $fn]
}
link S1 S2 0 1 0
link S2 S3 2 3 0
link S3 S4 0 1 0
link S4 S5 2 3 0
set l5 [link S5 S1 4 5 1]
# the replica: inp to VDD, inn to VSS; outn is vrep
set xr [col R]
m2 [expr {$xr + $x_in}] $pad_in [expr {$xr + $x_in}] $bus_vddD
v1 [expr {$xr + $x_in}] $bus_vddD
set xt [expr {$xr + [mx $x_in] + 1.2}]
m1 [expr {$xr + [mx $x_in]}] $pad_in $xt $pad_in
m1 $xt $pad_in $xt $railC
# ports
label_on VDD metal1 [expr {$xend / 2}] $railG
label_on VSS metal1 [expr {$xend / 2}] $railA
label_on vbn metal1 [expr {$xend / 2 + 1}] $bus_vbn
label_on vbnc metal1 [expr {$xend / 2 + 1}] $bus_vbnc
label_on vbp metal1 [expr {$xend / 2 + 1}] $bus_vbp
label_on vrep metal2 [expr {$xr + $x_on}] [expr {($cD + $cE) / 2}]
lassign $l5 yp yn fp fn
label_on outp metal3 [expr {$fp - 2}] $yp
label_on outn metal3 [expr {$fn - 2}] $yn
select top cell
drc catchup
set why [drc listall why]
puts "ht_ring: Magic DRC [llength $why] rule(s) hit"
foreach {rule boxes} $why {
    set shown {}
    foreach b [lrange $boxes 0 3] {
        lappend shown [join [lmap v $b {format %.2f [expr {$v * 0.005}]}] ,]
    }
    puts "  $rule: [llength $boxes] at $shown"
}
file mkdir [file dirname $out]
gds write $out
puts "ht_ring: wrote $out"
quit -noprompt
