hortherm ring block bench: ht_ring alone at its nominal tail current and swing
* The tails are biased like ht_tdac's output: 1 uA into a diode of one tail unit stack (Mt, Mc) sets
* vbn, and ~0.5 uA into a long nfet_01v8 diode sets vbnc; the loads' vbp comes from an ideal
* high-gain loop that holds the replica's low level vrep at VDD - 0.40 V. The ring starts from its
* operating point with a 20 ns push; the frequency comes from interpolated crossings of outp and
* outn over 32 cycles after 1.5 us. Prints f_mhz, vsw (VDD - vrep, V) and vbp (V).
VDD VDD 0 {vdd}
Iu VDD vbn 1u
XMc vbn vbnc xo 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt xo vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ic VDD vbnc 0.5u
XMb vbnc vbnc 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=12 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* replica loop: vbp = 0.7 V - 1000 x (VDD - vrep - 0.40 V), filtered and held between the rails
Bf f 0 V = 0.7 - 1000 * (v(VDD) - v(vrep) - 0.40)
Rf f vbp0 1k
Cf vbp0 0 1n
Bbp vbp 0 V = max(0, min(v(VDD), v(vbp0)))
.nodeset v(vbp0)=0.7 v(vbp)=0.7
Xdut VDD 0 vbn vbnc vbp vrep outp outn ht_ring
Cl1 outp 0 2f
Cl2 outn 0 2f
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
