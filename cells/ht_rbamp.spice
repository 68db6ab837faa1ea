* Replica-bias amplifier

.subckt ht_rbamp VDD VSS nbias vswref vrep vbp en
* input pair, + vrep (oa side), - vswref: W/L 1/32 at 0.5 Iref a side, moderate inversion; a low gm/I
* lets a whole nbias unit of tail current slew Cc at the loop's bandwidth; 8 um2, sigma(Vt) 1.2 mV
XM1 d1 vswref tail VSS sky130_fd_pr__nfet_01v8 W=0.5 L=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2 oa vrep tail VSS sky130_fd_pr__nfet_01v8 W=0.5 L=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* lvt mirror: sets the offset (13.89 mV*um), so 32 um2 a side at low gm/I (W/L 1/8, sigma(Vt)
* 2.5 mV); longer L puts its pole near the crossover at ss
XM3 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 oa d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail: one nbias unit, 1 Iref
XM5 tail nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage: the mirror's current density at four times its current, so oa = d1 at balance; L=8
* instead of 16 keeps its gate off oa's pole
XM6 vbp oa VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sink: two nbias units, 2 Iref, carries the tail's whole current through Cc while vbp slews down;
* its Vdsat is vbp's floor
XM7 vbp nbias VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Miller compensation: Cc ~1.2 pF; Rz ~240 kohm puts its zero near the crossover against the
* replica's gm/C. vbp has no decoupling capacitor of its own: the replica's nine load gates hold it to
* VDD, and more capacitance there rings the loop at ss
XRz vbp cz VSS sky130_fd_pr__res_high_po w=0.35 l=260
XCc cz oa sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* vrep snubber to VDD: Rs ~300 kohm bounds vrep's resistance above ~0.8 MHz (the replica's gain spreads
* ~50x over corners and codes); Cs ~0.65 pF puts that corner below the crossover
XRs vrep sn VSS sky130_fd_pr__res_high_po w=0.35 l=323
XCs sn VDD sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* power-down: vbp to VDD, so the ring's loads are off
XOp vbp en VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ht_rbamp
