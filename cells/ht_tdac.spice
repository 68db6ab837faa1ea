* Trim current DAC
.subckt ht_tdac VDD VSS nbias vpb trim0 trim1 trim2 trim3 trim4 trim5 trim6 vbn vbnc en params: B=128

* reference diode
* ht_iref sinks 2 Iref from vpb, so the reference holds (B+64)/2 units and B must be even.
XPR sr vpb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={(B+64)/2} mult={(B+64)/2} ; ~21 nA a unit; 4 um2 keeps the gate load on vpb near 10 pF
XSR cr VSS sr VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={(B+64)/2} mult={(B+64)/2} ; always-on switch, the units' own stack
XCR vpb vpc cr VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={(B+64)/2} mult={(B+64)/2}

* always-on units
XPB sb vpb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={B} mult={B}
XSB cb VSS sb VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={B} mult={B}
XCB vbn vpc cb VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={B} mult={B}

* trim bits, 2^i units each
XIP0 tb0 trim0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIN0 tb0 trim0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP0 s0 vpb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
XS0 c0 tb0 s0 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1 mult=1 ; series switch below the mirror, where Vsg is large; L=0.5 for low off-leakage
XC0 vbn vpc c0 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1 mult=1
XR0 c0 tb0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; holds an off bit's cascode off, so it cannot bleed into vbn
XIP1 tb1 trim1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIN1 tb1 trim1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP1 s1 vpb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
XS1 c1 tb1 s1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 mult=2
XC1 vbn vpc c1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 mult=2
XR1 c1 tb1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP2 tb2 trim2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIN2 tb2 trim2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2 s2 vpb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
XS2 c2 tb2 s2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 mult=4
XC2 vbn vpc c2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 mult=4
XR2 c2 tb2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP3 tb3 trim3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIN3 tb3 trim3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP3 s3 vpb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
XS3 c3 tb3 s3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 mult=8
XC3 vbn vpc c3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 mult=8
XR3 c3 tb3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP4 tb4 trim4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIN4 tb4 trim4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP4 s4 vpb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
XS4 c4 tb4 s4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16 mult=16
XC4 vbn vpc c4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16 mult=16
XR4 c4 tb4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP5 tb5 trim5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIN5 tb5 trim5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP5 s5 vpb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32
XS5 c5 tb5 s5 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32 mult=32
XC5 vbn vpc c5 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32 mult=32
XR5 c5 tb5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP6 tb6 trim6 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIN6 tb6 trim6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP6 s6 vpb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64 mult=64
XS6 c6 tb6 s6 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=64 mult=64
XC6 vbn vpc c6 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=64 mult=64
XR6 c6 tb6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* cascode biases vpc and vbnc
XNB vpc nbias VSS VSS sky130_fd_pr__nfet_01v8 W=1.9 L=8 ad=0.55 as=0.55 pd=4.38 ps=4.38 ; ~0.53 uA, a little over the shared 0.5 uA for Mt's margin at code 127
XPC vpc vpc VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=4 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; sets the units' Vsd, ~0.3 V at tt
XPV vbnc vpc VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=4 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMB vbnc vbnc VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output diode: four of the ring's tail units, vbn on top
XMC1 vbn vbnc xo1 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; = ring tail Mc
XMT1 xo1 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=16 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; = ring tail Mt; 4 stacks, separate draws, each sinks one I_unit
XMC2 vbn vbnc xo2 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT2 xo2 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMC3 vbn vbnc xo3 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT3 xo3 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMC4 vbn vbnc xo4 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT4 xo4 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=16 ad=0.348 as=0.348 pd=2.98 ps=2.98

* slew helper
* XKD pulls vpb down at power-up, while the units are still off, and lets go once four units' sense
* current exceeds a ~33 nA sink, with vpb within ~50 mV of its final value.
XKS0 ks vpb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; four of the units' own device, each at the unit current
XKS1 ks vpb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKS2 ks vpb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKS3 ks vpb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKN1 ks nbias kx VSS sky130_fd_pr__nfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; two L=15 in series for ~33 nA
XKN2 kx nbias VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XKIP kn ks VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKIN kn ks VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKD vpb kn VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down
* With en low vpb goes to VDD and vbn to VSS, so every unit and the ring's tails carry nothing. ks is
* held high to keep the slew helper off, and on power-up the helper pulls vpb down as after a supply ramp.
XEp enb en VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XEn enb en VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOp vpb en VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOk ks en VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOn vbn enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; L=1: its leakage adds to the tails' current when hot
.ends ht_tdac
