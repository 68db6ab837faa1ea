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

* second stage: short L for a small gate, because the gate is most of oa's capacitance, which with Rz
* sets the amplifier's upper pole. W/L 0.6 at L=2 keeps its Vdsat at or under that of W/L 1/2 at L=8,
* so vbp's ceiling does not fall, and holds oa within 45 mV of d1 at balance. Its 9 mV sigma(Vt) is
* divided by the first stage's gain of 40 or more
XM6 vbp oa VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.2 L=2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* sink: two nbias units, 2 Iref, carries the tail's whole current through Cc while vbp slews down;
* its Vdsat is vbp's floor
XM7 vbp nbias VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Miller compensation: the load gates (~1 pF on vbp) put the second stage's pole near gm6/C(vbp),
* about 1.6 MHz at ss. Cc ~1.8 pF holds the crossover to 1.4 MHz or less at every corner and code,
* and Rz ~340 kohm puts the zero near 0.36 MHz. The start-up slew at ss is the tail's 1 Iref into
* Cc, so the settle row bounds it
XRz vbp cz VSS sky130_fd_pr__res_high_po w=0.35 l=340
XCc cz oa sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* vrep snubber to VDD: bounds vrep's resistance, since the replica's gain spreads ~25x over corners
* and codes. Rs ~170 kohm puts its pole with vrep's own ~0.2 pF near 4.7 MHz, and Cs ~1.8 pF the
* zero near 0.5 MHz; a larger Cs slows the ring's period settling at ss
XRs vrep sn VSS sky130_fd_pr__res_high_po w=0.35 l=170
XCs sn VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* power-down: vbp to VDD, so the ring's loads are off
XOp vbp en VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ht_rbamp
