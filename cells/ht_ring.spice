* Replica-biased ring

* load unit: pfet_01v8_lvt in triode on vbp, n-well on VDD
* W/L 0.46 from the vbp window (sf, 125 C, 1.62 V, code 127 just above ht_rbamp's floor); 7.4 um2,
* sigma(Vt) 5.1 mV. Its channel charge is part of the node capacitance and grows as it warms
.subckt ht_ring_load d vbp s VDD
XMbn d vbp s VDD sky130_fd_pr__pfet_01v8_lvt W=1.84 L=4.03 nf=1 ad=0.5336 as=0.5336 pd=4.26 ps=4.26
.ends ht_ring_load

.subckt ht_ring_stage VDD VSS inp inn outp outn vbn vbnc vbp
* input pair: switches fully with 0.3 V of input and leaves the tail node room at ss, 1.57 V
XM1 outn inp tail VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 outp inn tail VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail: 4 unit stacks of 1 uA at code 64, the unit of ht_tdac's output diode. Mt at L=16 stays in
* strong inversion (low gm/I) for the ratio of the replica's tail to the ring's; more gate area on vbn
* slows the power-up settling. Mc is lvt and wide so that Mt keeps its Vds - Vdsat at ss, -40 C, 1.57 V
XMc1 tail vbnc t1 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMt1 t1 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=16 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMc2 tail vbnc t2 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMt2 t2 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=16 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMc3 tail vbnc t3 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMt3 t3 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=16 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMc4 tail vbnc t4 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMt4 t4 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=16 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* loads
XMbn outn vbp VDD VDD ht_ring_load
XMbp outp vbp VDD VDD ht_ring_load

* node capacitors in accumulation, gate on VDD, the rail the swing is referred to
* pfet_01v8 (its capacitance falls as it warms) against the flat pfet_01v8_lvt: the ratio sets the
* ring's own coefficient near zero, the total with the drawn ring's wiring (about 25 fF a node) sets
* f at tt, code 64
XQn outn VDD outn outn sky130_fd_pr__pfet_01v8 W=3.9 L=3.9 nf=1 ad=1.131 as=1.131 pd=8.38 ps=8.38
XQp outp VDD outp outp sky130_fd_pr__pfet_01v8 W=3.9 L=3.9 nf=1 ad=1.131 as=1.131 pd=8.38 ps=8.38
XAn outn VDD outn outn sky130_fd_pr__pfet_01v8_lvt W=3.5 L=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XAp outp VDD outp outp sky130_fd_pr__pfet_01v8_lvt W=3.5 L=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
.ends ht_ring_stage

* one stage held fully switched; vrep is its low side
.subckt ht_ring_replica VDD VSS vbn vbnc vbp vrep
XM1 vrep VDD tail VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 VDD VSS tail VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail: the ring's unit stacks
XMc1 tail vbnc t1 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMt1 t1 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=16 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMc2 tail vbnc t2 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMt2 t2 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=16 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMc3 tail vbnc t3 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMt3 t3 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=16 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMc4 tail vbnc t4 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMt4 t4 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=16 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* load: 3 x 3 load units, three in series in each of three columns, the W/L of one unit at nine
* times its area (sigma(Vt) 1.7 mV). Wells stay on VDD like the ring's own loads, so each unit's body
* effect is the one along a single load's channel. More units put enough gate on vbp to slow the
* replica loop's settling at ss
XMb11 c1a vbp VDD VDD ht_ring_load
XMb12 c1b vbp c1a VDD ht_ring_load
XMb13 vrep vbp c1b VDD ht_ring_load
XMb21 c2a vbp VDD VDD ht_ring_load
XMb22 c2b vbp c2a VDD ht_ring_load
XMb23 vrep vbp c2b VDD ht_ring_load
XMb31 c3a vbp VDD VDD ht_ring_load
XMb32 c3b vbp c3a VDD ht_ring_load
XMb33 vrep vbp c3b VDD ht_ring_load

* a stage's node capacitors on vrep: part of the replica pole that ht_rbamp is compensated for
XQn vrep VDD vrep vrep sky130_fd_pr__pfet_01v8 W=3.9 L=3.9 nf=1 ad=1.131 as=1.131 pd=8.38 ps=8.38
XAn vrep VDD vrep vrep sky130_fd_pr__pfet_01v8_lvt W=3.5 L=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
.ends ht_ring_replica

.subckt ht_ring VDD VSS vbn vbnc vbp vrep outp outn
* five stages; the crossing of stage 5's outputs into stage 1 is the ring's one inversion
XS1 VDD VSS outn outp p1 n1 vbn vbnc vbp ht_ring_stage
XS2 VDD VSS p1 n1 p2 n2 vbn vbnc vbp ht_ring_stage
XS3 VDD VSS p2 n2 p3 n3 vbn vbnc vbp ht_ring_stage
XS4 VDD VSS p3 n3 p4 n4 vbn vbnc vbp ht_ring_stage
XS5 VDD VSS p4 n4 outp outn vbn vbnc vbp ht_ring_stage

* dummies of ht_d2s's input device on stages 1-4, so every stage sees the converter's load
XD1p VSS p1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1n VSS n1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2p VSS p2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2n VSS n2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3p VSS p3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3n VSS n3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD4p VSS p4 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD4n VSS n4 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica stage
XR VDD VSS vbn vbnc vbp vrep ht_ring_replica
.ends ht_ring
