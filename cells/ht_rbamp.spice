* ht_rbamp: hortherm's replica-bias amplifier.
*
* A five-transistor OTA (NMOS pair, pfet_01v8_lvt mirror) senses the replica stage: + input vrep (on
* the mirror's diode side), - input vswref. A higher vbp weakens the ring's loads and lowers vrep, so
* vrep on the + input closes the loop with negative feedback (design review, finding DR1).
* The OTA's output cannot reach vbp directly: with its inputs 0.4 V below VDD its output floor is the
* pair's source, about VDD - 0.4 - Vgs,n + Vdsat ~ 0.7 V at ss, 1.57 V, -40 C, while the loads need
* vbp ~ 0.38 V there (Vsg - |Vt,lvt| >= Vsw + 50 mV asks Vgs,n > |Vt,lvt| + 0.45 V + Vdsat, which no
* 1.8 V NMOS of the kit has). An NMOS source follower therefore shifts the OTA's output down by one
* Vgs onto vbp (finding DR2's headroom), and the OTA's output node is the loop's dominant pole.
*
* Ports  VDD VSS  supply
*        nbias    gate of ht_iref's unit diode (nfet_01v8 W=2 L=4 carrying Iref, 1 uA at tt 27 C)
*        vswref   - input, VDD - 0.40 V at tt 27 C (ht_iref)
*        vrep     + input, the replica stage's low side (ht_ring)
*        vbp      load bias of the ring (24 pfet_01v8_lvt gates), decoupled to VDD here
* Current at tt, 1.8 V, 27 C: OTA tail 0.5 uA + follower 0.5 uA = 1.0 uA.
*
.subckt ht_rbamp VDD VSS nbias vswref vrep vbp
* input pair: weak inversion for gm at 0.25 uA a side; W*L = 8 um2 a device for a ~1 mV offset,
* which moves Vsw by 0.25 % (a constant the trim takes out)
XM1 d1 vrep tail VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 oa vswref tail VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt mirror: Vsg ~ 0.55 V at 0.25 uA keeps d1 above the pair's gate - Vt,n (pair saturated at 1.57 V);
* L=4 for output resistance (DC gain) and matching
XM3 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 oa d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail: half an nbias unit (W=1 L=4 against W=2 L=4) -> 0.5 uA
XM5 tail nbias VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dominant pole: Cc on the OTA's high-impedance output, to VDD so that the node, the follower and vbp
* all move with the supply at ripple frequencies; MIM for a bias-independent value
XCc oa VDD sky130_fd_pr__cap_mim_m3_1 w=45 l=45
* level-shifting follower: wide for a low 1/gm (second pole at vbp well above the loop's crossover)
XM6 VDD oa vbp VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7 vbp nbias VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vbp decoupling to VDD: keeps the loads' Vsg still under supply ripple (with the 24 load gates)
XCd vbp VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends ht_rbamp
