# ht_ring layout

set out [file join [pwd] build ht_ring.gds]
if {[info exists env(HT_RING_GDS)]} { set out $env(HT_RING_GDS) }

# device sizes
set Wt 1.2;   set Lt 16.0    ;# tail unit Mt
set Wc 8.0;   set Lc 0.5     ;# tail cascode Mc (lvt), drawn as nc fingers
set nc 1                     ;# one finger: the extracted ring simulates a device for each finger
set Wp 2.0;   set Lp 0.5     ;# input pair
set Wa 3.5;  set La 3.5    ;# node capacitor XA (pfet_01v8_lvt)
set Wq 3.9;   set Lq 3.9     ;# node capacitor XQ (pfet_01v8)
set Wl 1.84;  set Ll 4.03    ;# load unit (pfet_01v8_lvt)
set Wd 1.0;   set Ld 0.5     ;# converter dummy
set Lm 4.0                   ;# tail dummies in the end columns
set CW 19.2                  ;# stage column pitch
set DW 6.0                   ;# end column width

# Geometry of the generated devices with a guard ring, its metal1 on the rail side. An nfet (botc 0)
# has its origin 0.155 above the channel centre, its gate pad W/2 + 0.275 above, ring metal1
# W/2 + 0.475 below, and its ring from W/2 + 0.56 below to W/2 + 0.87 above. A pfet (topc 0) has its
# origin 0.18 below the channel centre, its gate pad W/2 + 0.32 below, ring metal1 W/2 + 0.475 above,
# its ring from W/2 + 0.92 below to W/2 + 0.56 above, and its n-well from W/2 + 1.1 below to
# W/2 + 0.74 above and hw + 0.265 to the sides. Ring taps reach hw + 0.085 to the sides, and finger j
# of nf has its source or drain strip at (j - nf/2)(L + 0.29) from the centre.
set sn -0.155
set sp 0.18
proc hw {L nf} { return [expr {($nf * $L + ($nf - 1) * 0.29) / 2.0 + 0.715}] }
proc sd {L} { return [expr {$L / 2.0 + 0.145}] }
proc strip {L nf j} { return [expr {($j - $nf / 2.0) * ($L + 0.29)}] }

# drawing primitives
set ox 0.0
proc g {v} { return [expr {round($v / 0.005) * 0.005}] }
proc rect {layer x1 y1 x2 y2} {
    global ox
    set x1 [expr {$x1 + $ox}]
    set x2 [expr {$x2 + $ox}]
    box [format %.3fum [g [expr {min($x1, $x2)}]]] [format %.3fum [g [expr {min($y1, $y2)}]]] \
        [format %.3fum [g [expr {max($x1, $x2)}]]] [format %.3fum [g [expr {max($y1, $y2)}]]]
    paint $layer
}
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}
proc m1 {x1 y1 x2 y2} { wire metal1 0.23 $x1 $y1 $x2 $y2 }
proc m2 {x1 y1 x2 y2} { wire metal2 0.32 $x1 $y1 $x2 $y2 }
proc m3 {x1 y1 x2 y2} { wire metal3 0.30 $x1 $y1 $x2 $y2 }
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

# The generator puts its fixed bounding box's lower left corner at the cursor box, so the origin
# is offset by (llx, lly).
proc dev {name gen x y llx lly args} {
    global ox
    set x [expr {$x + $ox + $llx}]
    set y [expr {$y + $lly}]
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sky130::$gen $name {*}$args
}
proc nfet {name x c W L {nf 1} {lvt 0}} {
    global sn
    set gen [expr {$lvt ? "sky130_fd_pr__nfet_01v8_lvt" : "sky130_fd_pr__nfet_01v8"}]
    dev $name $gen $x [expr {$c - $sn}] [expr {-[hw $L $nf]}] [expr {-$W / 2 - 0.63}] \
        w $W l $L nf $nf guard 1 viagb 100 botc 0 topc 1
}
proc pfet {name x c W L {nf 1} {lvt 1}} {
    global sp
    set gen [expr {$lvt ? "sky130_fd_pr__pfet_01v8_lvt" : "sky130_fd_pr__pfet_01v8"}]
    dev $name $gen $x [expr {$c - $sp}] [expr {-[hw $L $nf]}] [expr {-$W / 2 - 0.655}] \
        w $W l $L nf $nf guard 1 viagt 100 topc 0 botc 1
}
proc label_on {name layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    port make
}

# rows: channel centres
# nfet rings are 0.4 apart, an nfet ring 0.5 from an n-well, n-wells of other nets 1.27 apart.
set Wf [expr {$Wc / $nc}]
set cT {}
set y [expr {0.3 + 0.56 + $Wt / 2}]
for {set r 0} {$r < 4} {incr r} {
    lappend cT $y
    set y [expr {$y + $Wt + 1.43 + 0.4}]
}
set cB [expr {[lindex $cT end] + $Wt / 2 + 0.87 + 0.4 + 0.56 + $Wf / 2}]
set cC [expr {$cB + $Wf / 2 + 0.87 + 0.4 + 0.56 + $Wp / 2}]
set cD [expr {$cC + $Wp / 2 + 0.87 + 0.5 + 1.1 + $Wa / 2}]
set cE [expr {$cD + $Wa / 2 + 0.74 + 0.2 + 1.1 + $Wq / 2}]
set cG [expr {$cE + $Wq / 2 + 0.74 + 1.27 + 1.1 + $Wl / 2}]
set cF [expr {$cG + $Wl / 2 + 0.74 + 0.5 + 0.56 + $Wd / 2}]
# replica: XQ beside XA on the same gate bus, the load array above them
set cQ [expr {$cD - ($Wa - $Wq) / 2}]
set cU {}
set y [expr {$cD - $Wa / 2 + max($Wa, $Wq) + 0.74 + 1.27 + 1.1 + $Wl / 2}]
for {set r 0} {$r < 3} {incr r} {
    lappend cU $y
    set y [expr {$y + $Wl + 1.48 + 0.4}]
}

# rails and buses
set railT [lmap c $cT {expr {$c - $Wt / 2 - 0.475}}]
set busT  [lmap c $cT {expr {$c + $Wt / 2 + 0.275}}]
set railU [lmap c $cU {expr {$c + $Wl / 2 + 0.475}}]
set busU  [lmap c $cU {expr {$c - $Wl / 2 - 0.32}}]
set railB    [expr {$cB - $Wf / 2 - 0.475}]
set bus_vbnc [expr {$cB + $Wf / 2 + 0.275}]
set railC    [expr {$cC - $Wp / 2 - 0.475}]
set pad_in   [expr {$cC + $Wp / 2 + 0.275}]
set ringD    [expr {$cD + $Wa / 2 + 0.475}]
set bus_vddD [expr {$cD - $Wa / 2 - 0.32}]
set ringE    [expr {$cE + $Wq / 2 + 0.475}]
set bus_vddE [expr {$cE - $Wq / 2 - 0.32}]
set ringQ    [expr {$cQ + $Wq / 2 + 0.475}]
set railG    [expr {$cG + $Wl / 2 + 0.475}]
set bus_vbp  [expr {$cG - $Wl / 2 - 0.32}]
set railF    [expr {$cF - $Wd / 2 - 0.475}]
set pad_dum  [expr {$cF + $Wd / 2 + 0.275}]
set y_tail   [expr {$cB + $Wf / 4}]
set y_t      [expr {$cB - $Wf / 4}]
set y_coll   [expr {[lindex $cU 0] - $Wl / 2 - 1.4}]
set tracks {}
for {set i 0} {$i < 6} {incr i} { lappend tracks [expr {round(($cD - 2.1 + 0.85 * $i) * 100) / 100.0}] }

# x lanes in a stage column, mirror-symmetric about CW/2
set x_on   [expr {$CW / 4}]
set x_node [expr {$x_on + [sd $Ll]}]
set x_p1   [expr {$x_node - [sd $Lp]}]
set x_in   [expr {$x_node - 0.5}]
set pitch_c [expr {2 * ([hw $Lc $nc] + 0.085) + 0.3}]
set x_c {}
for {set k 0} {$k < 4} {incr k} { lappend x_c [expr {$CW / 2 + ($k - 1.5) * $pitch_c}] }
# Each Mt row runs its drain in metal2 to its cascode's lane. Drain sides and lanes are chosen so
# that no row's metal2 crosses the lane of a row below it.
set t_side {-1 1 -1 1}
set t_lane {1 2 0 3}
proc mx {x} { global CW; return [expr {$CW - $x}] }

# replica column: a 5 x 3 array of load units with a dummy at each end of a row
set pitch_a [expr {2 * ([hw $Ll 1] + 0.085) + 0.4}]
set RW [expr {5 * $pitch_a + 0.3}]
set x_a {}
for {set j 0} {$j < 5} {incr j} { lappend x_a [expr {$RW / 2 + ($j - 2) * $pitch_a}] }
set off_r [expr {($RW - $CW) / 2}]

load ht_ring

# tails and input pair of a column of the given width
proc tails {S x0 width} {
    global ox
    foreach v {Wt Lt Wf Lc nc Wp Lp CW cT cB cC railT busT railB bus_vbnc railC y_tail y_t
               x_c x_p1 t_side t_lane} { global $v }
    set ox $x0

    # rails and gate buses
    foreach y [concat $railT $busT [list $railB $bus_vbnc $railC]] { m1 0 $y $width $y }

    # VSS and vbn ties
    m2 0.3 [lindex $railT 0] 0.3 $railC
    foreach y [concat $railT [list $railB $railC]] { v1 0.3 $y }
    set xb [expr {$width - 0.3}]
    m2 $xb [lindex $busT 0] $xb [lindex $busT end]
    foreach y $busT { v1 $xb $y }

    set ox [expr {$x0 + ($width - $CW) / 2}]

    # cascodes: even strips on t, odd strips on the tail
    set k 0
    foreach x $x_c {
        incr k
        nfet ${S}_Mc$k $x $cB $Wf $Lc $nc 1
        for {set j 0} {$j <= $nc} {incr j} {
            v1 [expr {$x + [strip $Lc $nc $j]}] [expr {$j % 2 ? $y_tail : $y_t}]
        }
        set last [expr {$nc % 2 ? $nc - 1 : $nc}]
        m2 [expr {$x + [strip $Lc $nc 0]}] $y_t [expr {$x + max(0, [strip $Lc $nc $last])}] $y_t
    }
    m2 [expr {[lindex $x_c 0] + [strip $Lc $nc 1]}] $y_tail \
        [expr {[lindex $x_c end] + [strip $Lc $nc [expr {$nc % 2 ? $nc : $nc - 1}]]}] $y_tail

    # tail units, one per row
    set st [sd $Lt]
    foreach c $cT rail $railT side $t_side lane $t_lane {
        set xl [lindex $x_c $lane]
        set xd [expr {$CW / 2 + $side * $st}]
        set xs [expr {$CW / 2 - $side * $st}]
        nfet ${S}_Mt[expr {$lane + 1}] [expr {$CW / 2}] $c $Wt $Lt
        m1 $xs $c $xs $rail
        v1 $xd $c
        m2 $xd $c $xl $c
        m2 $xl $c $xl $y_t
    }

    # input pair, sources to the tail line
    nfet ${S}_XM1 $x_p1 $cC $Wp $Lp
    nfet ${S}_XM2 [mx $x_p1] $cC $Wp $Lp
    foreach x [list [expr {$x_p1 - [sd $Lp]}] [mx [expr {$x_p1 - [sd $Lp]}]]] {
        v1 $x $cC
        m2 $x $y_tail $x $cC
    }
}

# one stage column
proc stage {S x0} {
    global ox
    foreach v {Wa La Wq Lq Wl Ll CW cC cD cE cG ringD ringE railG bus_vbp bus_vddD bus_vddE
               pad_in x_on x_node x_in} { global $v }
    tails $S $x0 $CW
    set ox $x0

    # node capacitors, both in one n-well per node
    foreach side {n p} x [list $x_on [mx $x_on]] {
        pfet ${S}_XA$side $x $cD $Wa $La 1 1
        pfet ${S}_XQ$side $x $cE $Wq $Lq 1 0
        foreach k {-1 1} {
            m1 [expr {$x + $k * [sd $La]}] $cD [expr {$x + $k * [sd $La]}] $ringD
            m1 [expr {$x + $k * [sd $Lq]}] $cE [expr {$x + $k * [sd $Lq]}] $ringE
        }
        rect nwell [expr {$x - [hw $La 1] - 0.265}] [expr {$cD + $Wa / 2}] \
            [expr {$x + [hw $La 1] + 0.265}] [expr {$cE - $Wq / 2}]
    }

    # loads, drain on the inner side
    foreach side {n p} x [list $x_on [mx $x_on]] {
        pfet ${S}_XMb$side $x $cG $Wl $Ll 1 1
        set xs [expr {$x < $CW / 2 ? $x - [sd $Ll] : $x + [sd $Ll]}]
        m1 $xs $cG $xs $railG
    }
    rect nwell 0 [expr {$cG - $Wl / 2 - 1.1}] $CW [expr {$cG + $Wl / 2 + 0.74}]

    # nodes from the pair's drains to the loads' drains
    foreach x [list $x_node [mx $x_node]] {
        v1 $x $cC
        m2 $x $cC $x $cG
        v1 $x $ringD
        v1 $x $ringE
        v1 $x $cG
    }

    # buses and the VDD tie
    foreach y [list $railG $bus_vbp $bus_vddD $bus_vddE] { m1 0 $y $CW $y }
    set xv [expr {$CW - 0.3}]
    m2 $xv $bus_vddD $xv $railG
    foreach y [list $bus_vddD $bus_vddE $railG] { v1 $xv $y }

    # input gates
    foreach x [list $x_in [mx $x_in]] {
        m1 $x $pad_in [expr {$x < $CW / 2 ? $x + 0.3 : $x - 0.3}] $pad_in
        v1 $x [expr {$pad_in + 0.05}]
    }
}

# the replica column
proc replica {x0} {
    global ox
    foreach v {Wa La Wq Lq Wl Ll CW RW cC cD cQ cG cU railC railU busU pad_in ringD ringQ
               bus_vddD y_coll x_on x_node x_in x_a off_r} { global $v }
    tails R $x0 $RW
    set ox [expr {$x0 + $off_r}]

    # pair: XM1's gate and XM2's drain on VDD, XM2's gate on VSS
    v1 $x_in [expr {$pad_in + 0.05}]
    m2 $x_in $pad_in $x_in $bus_vddD
    v1 $x_in $bus_vddD
    set xt [expr {[mx $x_in] + 1.2}]
    m1 [mx $x_in] $pad_in $xt $pad_in
    m1 $xt $pad_in $xt $railC
    v1 [mx $x_node] $cC
    m2 [mx $x_node] $cC [mx $x_node] $bus_vddD
    v1 [mx $x_node] $bus_vddD

    # node capacitors on vrep, side by side
    set xq [expr {$x_on + [hw $La 1] + 0.085 + 0.4 + [hw $Lq 1] + 0.085}]
    pfet R_XAn $x_on $cD $Wa $La 1 1
    pfet R_XQn $xq $cQ $Wq $Lq 1 0
    foreach k {-1 1} {
        m1 [expr {$x_on + $k * [sd $La]}] $cD [expr {$x_on + $k * [sd $La]}] $ringD
        m1 [expr {$xq + $k * [sd $Lq]}] $cQ [expr {$xq + $k * [sd $Lq]}] $ringQ
    }
    rect nwell [expr {$x_on - [hw $La 1] - 0.265}] [expr {$cD - $Wa / 2 - 1.1}] \
        [expr {$xq + [hw $Lq 1] + 0.265}] [expr {$cQ + $Wq / 2 + 0.74}]

    # vrep from XM1's drain through the capacitors to the array
    v1 $x_node $cC
    m2 $x_node $cC $x_node $y_coll
    v1 $x_node $ringD
    set xqs [expr {$xq - [sd $Lq]}]
    m2 $x_node $ringQ $xqs $ringQ
    v1 $xqs $ringQ

    set ox $x0
    m1 0 $bus_vddD $RW $bus_vddD

    # load array, VDD at the top row and vrep at the bottom
    set sl [sd $Ll]
    foreach i {0 1 2} c $cU rail $railU {
        foreach j {0 4} {
            set x [lindex $x_a $j]
            pfet R_DU$i$j $x $c $Wl $Ll 1 1
            rect metal1 [expr {$x - $Ll / 2 - 0.26}] [expr {$c - $Wl / 2 - 0.435}] \
                [expr {$x + $Ll / 2 + 0.26}] $rail
        }
        m1 0.5 $rail [expr {$RW - 0.5}] $rail
    }
    foreach k {1 2 3} {
        set x [lindex $x_a $k]
        foreach i {0 1 2} c $cU {
            pfet R_XMb$k[expr {3 - $i}] $x $c $Wl $Ll 1 1
        }
        set top [lindex $cU 2]
        m1 [expr {$x - $sl}] $top [expr {$x - $sl}] [lindex $railU 2]
        v1 [expr {$x + $sl}] $top
        v1 [expr {$x + $sl}] [lindex $cU 1]
        m2 [expr {$x + $sl}] [lindex $cU 1] [expr {$x + $sl}] $top
        v1 [expr {$x - $sl}] [lindex $cU 1]
        v1 [expr {$x - $sl}] [lindex $cU 0]
        m2 [expr {$x - $sl}] [lindex $cU 0] [expr {$x - $sl}] [lindex $cU 1]
        v1 [expr {$x + $sl}] [lindex $cU 0]
        m2 [expr {$x + $sl}] [lindex $cU 0] [expr {$x + $sl}] $y_coll
    }
    m2 [expr {[lindex $x_a 1] + $sl}] $y_coll [expr {[lindex $x_a 3] + $sl}] $y_coll
    rect nwell 0.15 [expr {[lindex $cU 0] - $Wl / 2 - 1.1}] [expr {$RW - 0.15}] \
        [expr {[lindex $cU 2] + $Wl / 2 + 0.74}]
    rect nwell 0 [expr {$cG - $Wl / 2 - 1.1}] $RW [expr {$cG + $Wl / 2 + 0.74}]

    # vbp: the rows' gate buses and a lane up the middle column
    set xg [lindex $x_a 2]
    foreach y $busU {
        m1 [expr {[lindex $x_a 1] - $Ll / 2 + 0.02}] $y [expr {[lindex $x_a 3] + $Ll / 2 - 0.02}] $y
        v1 $xg $y
    }
    m2 $xg [lindex $busU 0] $xg [lindex $busU 2]

    # VDD ties at both sides
    foreach xv [list 0.8 [expr {$RW - 0.8}]] {
        m2 $xv $bus_vddD $xv [lindex $railU 2]
        foreach y [concat [list $bus_vddD] $railU] { v1 $xv $y }
    }
}

# an end column of shorted dummies
proc dummy {S x0} {
    global ox
    foreach v {Wt Lm Wf Lc Wp Lp Wl Ll DW cT cB cC cG railT railB railC railG} { global $v }
    set ox $x0
    set xd [expr {$DW / 2}]
    set i 0
    foreach c [concat $cT [list $cB $cC]] rail [concat $railT [list $railB $railC]] \
        W [list $Wt $Wt $Wt $Wt $Wf $Wp] L [list $Lm $Lm $Lm $Lm $Lc $Lp] lvt {0 0 0 0 1 0} {
        nfet ${S}_D[incr i] $xd $c $W $L 1 $lvt
        rect metal1 [expr {$xd - $L / 2 - 0.26}] $rail [expr {$xd + $L / 2 + 0.26}] \
            [expr {$c + $W / 2 + 0.39}]
        m1 0 $rail $DW $rail
    }
    pfet ${S}_DG $xd $cG $Wl $Ll 1 1
    rect metal1 [expr {$xd - $Ll / 2 - 0.26}] [expr {$cG - $Wl / 2 - 0.435}] \
        [expr {$xd + $Ll / 2 + 0.26}] $railG
    m1 0 $railG $DW $railG
    rect nwell 0 [expr {$cG - $Wl / 2 - 1.1}] $DW [expr {$cG + $Wl / 2 + 0.74}]
    m2 0.3 [lindex $railT 0] 0.3 $railC
    foreach y [concat $railT [list $railB $railC]] { v1 0.3 $y }
    set ox 0.0
}

# columns
set order {S1 S2 S3 R S4 S5}
set x 0.0
foreach s $order {
    set colx($s) $x
    set x [expr {$x + ($s eq "R" ? $RW : $CW)}]
}
set xend $x
proc col {s} { global colx; return $colx($s) }
foreach s $order {
    puts "ht_ring: drawing column $s"
    if {$s eq "R"} { replica [col R] } else { stage $s [col $s] }
}
set ox 0.0
dummy DL [expr {-$DW}]
dummy DR $xend

# converter dummies on stages 1-4
puts "ht_ring: drawing converter dummies"
foreach s {S1 S2 S3 S4} i {1 2 3 4} {
    set x0s [col $s]
    m1 $x0s $railF [expr {$x0s + $CW}] $railF
    m2 [expr {$x0s + 0.3}] $railC [expr {$x0s + 0.3}] $railF
    v1 [expr {$x0s + 0.3}] $railF
    foreach side {n p} x [list [expr {$x0s + $x_node}] [expr {$x0s + [mx $x_node]}]] {
        nfet XD$i$side $x $cF $Wd $Ld
        foreach k {-1 1} { m1 [expr {$x + $k * [sd $Ld]}] $cF [expr {$x + $k * [sd $Ld]}] $railF }
        m2 $x $cG $x $pad_dum
        v1 $x $pad_dum
    }
}

# links on metal3, S5 back to S1 crossed
proc link {from to tp tn cross} {
    global x_node x_in tracks pad_in
    set yp [lindex $tracks $tp]
    set yn [lindex $tracks $tn]
    set fp [expr {[col $from] + [mx $x_node]}]
    set fn [expr {[col $from] + $x_node}]
    set ti [expr {[col $to] + $x_in}]
    set tj [expr {[col $to] + [mx $x_in]}]
    if {$cross} { set gp $tj; set gn $ti } else { set gp $ti; set gn $tj }
    foreach f [list $fp $fn] g [list $gp $gn] y [list $yp $yn] {
        v2 $f $y
        m3 $f $y $g $y
        v2 $g $y
        m2 $g $pad_in $g $y
    }
    return [list $yp $yn $fp $fn]
}
puts "ht_ring: drawing links"
link S1 S2 0 1 0
link S2 S3 2 3 0
link S3 S4 0 1 0
link S4 S5 2 3 0
set l5 [link S5 S1 4 5 1]

# vbp across the replica column
set xl [expr {[col S3] + $CW - 1.0}]
set xr [expr {[col S4] + 1.0}]
foreach x [list $xl $xr] {
    v1 $x $bus_vbp
    v2 $x $bus_vbp
}
v2 [expr {[col R] + [lindex $x_a 2]}] $bus_vbp
m3 $xl $bus_vbp $xr $bus_vbp

# ports
label_on VDD metal1 [expr {[col S2] + $CW / 2}] $bus_vddD
label_on VSS metal1 [expr {[col S2] + $CW / 2}] [lindex $railT 0]
label_on vbn metal1 [expr {[col S2] + $CW / 2}] [lindex $busT 0]
label_on vbnc metal1 [expr {[col S2] + $CW / 2}] $bus_vbnc
label_on vbp metal1 [expr {[col S2] + $CW / 2}] $bus_vbp
label_on vrep metal2 [expr {[col R] + $off_r + $x_node}] [expr {($pad_in + $bus_vddD) / 2}]
lassign $l5 yp yn fp fn
label_on outp metal3 [expr {$fp - 2}] $yp
label_on outn metal3 [expr {$fn - 2}] $yn

# check and write
select top cell
puts "ht_ring: [format %.2f [expr {$xend + 2 * $DW}]] um wide, running DRC"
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
