Ring block bench

* tail bias
* One tail unit stack as a diode at 1 uA sets vbn, as in ht_tdac's output; an ideal high-gain loop
* holds vrep at VDD - 0.40 V in place of ht_rbamp.

* supply and tail diode
VDD VDD 0 {vdd}
Iu VDD vbn 1u
XMc vbn vbnc xo 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMt xo vbn 0 0 sky130_fd_pr__nfet_01v8 W=1.2 L=16 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
Ic VDD vbnc 0.5u
XMb vbnc vbnc 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=12 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* replica loop: vbp = 0.7 V - 1000 x (VDD - vrep - 0.40 V), filtered and held between the rails
* The filter's 200 us keeps the loop's crossover near 1 MHz, below vrep's own pole; at 1 us the
* loop oscillated with the nine-unit replica and vbp averaged 0.35 V off its operating point.
Bf f 0 V = 0.7 - 1000 * (v(VDD) - v(vrep) - 0.40)
Rf f vbp0 1k
Cf vbp0 0 200n
Bbp vbp 0 V = max(0, min(v(VDD), v(vbp0)))
.nodeset v(vbp0)=0.7 v(vbp)=0.7

* ring under test
Xdut VDD 0 vbn vbnc vbp vrep outp outn ht_ring
Cl1 outp 0 2f
Cl2 outn 0 2f
* start kick
Ik 0 outp PULSE(0 2u 0 1n 1n 20n 1)
.control
save v(outp) v(outn) v(vrep) v(vbp)
tran 5n 6u
meas tran ta when v(outp)=v(outn) td=1.5u cross=1
meas tran tb when v(outp)=v(outn) td=1.5u cross=65
let f_mhz = 32 / (tb - ta) / 1e6
echo "f_mhz = $&f_mhz"
meas tran vrep_avg avg v(vrep) from=1.5u
let vsw = @vdd[dc] - vrep_avg
echo "vsw = $&vsw"
meas tran vbp avg v(vbp) from=1.5u
rusage all
.endc
.end
