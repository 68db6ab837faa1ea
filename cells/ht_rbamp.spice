* ht_rbamp: hortherm's replica-bias amplifier.
*
* A five-transistor OTA (NMOS pair, pfet_01v8_lvt mirror) senses the replica stage: + input vrep (on
* the mirror's diode side), - input vswref. A higher vbp weakens the ring's loads and lowers vrep, so
* vrep on the + input closes the loop with negative feedback (design review, finding DR1).
* The OTA's output cannot reach vbp directly: with its inputs 0.4 V below VDD its output floor is the
* pair's source, about VDD - 0.4 - Vgs,n + Vdsat ~ 0.7 V at ss, 1.57 V, -40 C, while the loads need
* vbp ~ 0.38 V there (Vsg - |Vt,lvt| >= Vsw + 50 mV asks Vgs,n > |Vt,lvt| + 0.45 V + Vdsat, which no
* 1.8 V NMOS of the kit has). An NMOS source follower therefore shifts the OTA's output down by one
* Vgs onto vbp (finding DR2's headroom).
*
* Compensation. The replica's gain from vbp to vrep spreads ~50x over corners and codes: its load
* transconductance gm_L (6..13 uS) is steady, but vrep's resistance R is ~3.6 Mohm at ss -40 C code 0
* (the load near saturation, the diode off) and ~0.12 Mohm at ff 125 C. With vrep's ~0.17 pF the
* replica is a pole at 1/(2 pi R C) (0.27 MHz at ss code 0, ~8 MHz at ff) with a steady product
* gm_L/(2 pi C) ~ 9 MHz, so at ss it adds a second integrator under the loop's crossover: the
* old loop (Cc alone on oa) had -21 deg there (failure note: replica loop margin at ss). Two changes:
*  - Rs-Cs snubber from vrep to VDD: above 1/(2 pi Rs Cs) ~ 0.4 MHz vrep's resistance is R || Rs,
*    which cuts the replica's high-frequency gain spread from ~50x to ~5x and takes vrep's pole up
*    to ~3 MHz at ss. No DC current flows in it: the replica's static state, hence Vsw, is unchanged.
*  - Rz in series with Cc: the OTA becomes integral + proportional; its zero (~1.2 MHz) gives back
*    the phase that the follower, mirror and snubber poles take near the ss crossover (~1.1 MHz).
* Return ratio at vbp (benches/loop.sp), codes 0/64/127: pm ss 72/73/77, tt 86/91/93, ff 93/94/95
* deg; crossover 0.35..1.3 MHz, gain margin >= 17 dB. A 4 mV step on vswref settles to 2 % in
* <= 1.8 us at ss, tt and ff.
*
* Ports  VDD VSS  supply
*        nbias    gate of ht_iref's unit diode (nfet_01v8 W=2 L=4 carrying Iref, 1 uA at tt 27 C)
*        vswref   - input, VDD - 0.40 V at tt 27 C (ht_iref)
*        vrep     + input, the replica stage's low side (ht_ring); also carries the Rs-Cs snubber
*        vbp      load bias of the ring (24 pfet_01v8_lvt gates), decoupled to VDD here
* Current at tt, 1.8 V, 27 C: OTA tail 0.25 Iref + follower 0.75 Iref = 1.0 Iref (0.96 uA measured).
*
.subckt ht_rbamp VDD VSS nbias vswref vrep vbp
* input pair: weak inversion; W*L = 8 um2 a device for a ~1 mV offset, which moves Vsw by 0.25 %
* (a constant the trim takes out); its gm (~2 uS at 0.07 uA a side, ss) sets Rz and Cc below
XM1 d1 vrep tail VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 oa vswref tail VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt mirror: Vsg ~ 0.55 V at 0.12 uA keeps d1 above the pair's gate - Vt,n (pair saturated at 1.57 V);
* L=4 for output resistance (DC gain, LF loop gain >= 30 at ff) and matching
XM3 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 oa d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail: a quarter of an nbias unit (W=0.5 L=4 against W=2 L=4) -> 0.25 uA; the other 0.75 uA of the
* budget goes to the follower, whose pole on vbp is the loop's highest-ranking parasitic one. Slew of
* oa is 0.25 Iref / Cc ~ 0.1 V/us at ss, no slower than before (0.5 Iref into 4 pF)
XM5 tail nbias VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* compensation on the OTA's output, to VDD so that oa, the follower and vbp move with the supply at
* ripple frequencies; MIM for a bias-independent value. Cc ~ 0.9 pF: OTA unity gain ~ 0.35 MHz at ss
* (ff crossover 0.35 MHz, settling); Rz ~ 160 kohm: zero at 1/(2 pi Rz Cc) ~ 1.1 MHz and a
* proportional gain gm*Rz ~ 0.3 that sets the ss crossover with the replica's gm_L/C
XRz oa ccb VSS sky130_fd_pr__res_high_po w=0.35 l=172
XCc ccb VDD sky130_fd_pr__cap_mim_m3_1 w=21 l=21
* level-shifting follower: weak inversion at 0.75 uA (gm ~ 13 uS at ss) for a low 1/gm: its pole with
* Cd and the 24 load gates stays at >= 2 MHz, above the loop's crossover
XM6 VDD oa vbp VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* follower sink: 0.75 of an nbias unit (W=1.5 L=4) -> 0.75 uA; Vds - Vdsat >= 0.32 V at ss 1.57 V
XM7 vbp nbias VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* vbp decoupling to VDD: keeps the loads' Vsg still under supply ripple (with the 24 load gates)
XCd vbp VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* vrep snubber to VDD (like vrep's own MIM, so it adds no supply coupling): Rs ~ 300 kohm bounds
* vrep's resistance above ~0.4 MHz (R || Rs: 0.28 Mohm at ss, 0.09 Mohm at ff); Cs ~ 1.25 pF puts
* that corner below the crossover. DC-blocked: no static current drawn from the replica
XRs vrep sn VSS sky130_fd_pr__res_high_po w=0.35 l=323
XCs sn VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends ht_rbamp
