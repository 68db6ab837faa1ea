# Loop margin by double injection

namespace eval margin {}

# Control lines that print the return ratio's margin of a loop cut at one wire, from an AC sweep that
# starts at 1 mHz: the replica loop's dominant pole lies near a few hertz, so a sweep from 10 Hz would
# take a phase already 20 degrees down as its reference. The deck places
#   Vz load drive dc 0 ac 0   (in series: the amplifier drives `drive`, the loads hang on `load`)
#   Iz 0 load dc 0 ac 0       (a current into the load side)
# so that each side of the cut keeps its own closed-loop load. Two AC runs give the voltage and the
# current ratios, Tv = -v(drive)/v(load) and Ti = i(Vz)/(1 - i(Vz)), and the return ratio follows as
# T = (Tv*Ti - 1)/(Tv + Ti + 2). Negative feedback has T > 0 at low frequency. Prints
# pm_TAG (180 + phase of T where |T| falls through 1, relative to its low-frequency phase),
# fu_TAG (Hz), lf_gain_TAG (real T at the lowest frequency) and vm_TAG, the least |1 + T| (the
# inverse of the closed loop's peaking, which a steep phase past fu lowers where pm does not show it);
# a loop with positive feedback at low frequency prints a margin of minus its phase's distance from
# there, which is never above 0.
proc margin::control {drive load tag {fstart 1m} {fstop 1g}} {
    return "set units = degrees
alter vz acmag = 1
alter iz acmag = 0
ac dec 40 $fstart $fstop
let tv = -v($drive) / v($load)
alter vz acmag = 0
alter iz acmag = 1
ac dec 40 $fstart $fstop
let ivz = i(vz)
let ti = ivz / (1 - ivz)
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(t)
let tph = cph(t) - cph(t)\[0\]
meas ac fu when tdb=0 fall=1
meas ac phu find tph at=fu
let lf = real(t\[0\])
let vm = vecmin(mag(1 + t))
let pm = 180 + phu
if lf < 0
  let pm = 0 - abs(phu)
end
echo \"pm_$tag = \$&pm\"
echo \"fu_$tag = \$&fu\"
echo \"lf_gain_$tag = \$&lf\"
echo \"vm_$tag = \$&vm\""
}

# The lowest of several margins (a dict of tag -> margin); fails on an empty dict
proc margin::worst {margins} {
    if {[dict size $margins] == 0} { error "margin: no margins to compare" }
    set worst ""
    dict for {tag pm} $margins {
        if {$worst eq "" || $pm < [dict get $margins $worst]} { set worst $tag }
    }
    return [list $worst [dict get $margins $worst]]
}
