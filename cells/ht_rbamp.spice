* ht_rbamp: replica-bias amplifier
* Ports: VDD VSS nbias vswref vrep vbp
*
* Two stages, no follower.
*
* Stage 1: NMOS pair with an lvt PMOS mirror; vswref on the mirror's diode side (d1), vrep on the
* output side (oa). Stage 2: an lvt PMOS common source (gate oa) with an NMOS sink drives vbp
* directly, from about 0.25 V to VDD - 0.35 V. Sense: a higher vrep pulls oa down and vbp up, a
* higher vbp weakens the ring's loads and lowers vrep: negative feedback (design review, DR1).
* Both stages are referred to VDD (the mirror and the common source sit on VDD), so vbp follows the
* supply with no level shift and no body effect.
* Compensation: Miller Rz-Cc from vbp to oa; the replica's vrep carries an Rs-Cs snubber to VDD
* that bounds its resistance above ~0.8 MHz (its gain spreads ~50x over corners and codes).
*
* Ports  VDD VSS  supply
*        nbias    gate of ht_iref's unit diode (nfet_01v8 W=2 L=4 carrying Iref)
*        vswref   - input, VDD - 0.40 V at tt 27 C (ht_iref)
*        vrep     + input, the replica stage's low side (ht_ring); also carries the snubber
*        vbp      load bias of the ring (pfet_01v8_lvt gates), decoupled to VDD here
* Current: tail 1 Iref + sink 2 Iref = 3 Iref.
*
.subckt ht_rbamp VDD VSS nbias vswref vrep vbp
* input pair: W/L = 1/32, moderate inversion at 0.5 Iref a side: a low gm/I (~7 /V) lets a whole
* nbias unit of tail current slew Cc at a given loop bandwidth; 8 um2 a device (sigma Vt ~1.2 mV)
XM1 d1 vswref tail VSS sky130_fd_pr__nfet_01v8 W=0.5 L=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2 oa vrep tail VSS sky130_fd_pr__nfet_01v8 W=0.5 L=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* lvt mirror: low Vsg keeps the pair saturated at 1.57 V; L=4 for output resistance and matching
XM3 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 oa d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail: one nbias unit (W=2 L=4) -> 1 Iref; Vds - Vdsat ~0.1 V at ss 1.57 V -40 C
XM5 tail nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* second stage: W/L four times the mirror's at four times its current, same L, so oa = d1 at
* balance (no systematic offset at any corner)
XM6 vbp oa VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* sink: two nbias units -> 2 Iref, twice the tail: it carries the tail's whole current through Cc
* while vbp slews down, with the rest for vbp's own capacitance, so M6 stays on and oa stays near
* its operating point (with one unit M6 cut off, oa ran to VDD and vbp undershot on its return);
* L=4 for output resistance and a floor of ~0.2 V on vbp
XM7 vbp nbias VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Miller compensation: Cc ~1.2 pF (MIM, bias-independent) sets the integral part; Rz ~170 kohm
* puts its zero near the crossover and sets the proportional gain against the replica's gm_L/C (the
* ring's 44 um2 of load gates on vbp)
XRz vbp cz VSS sky130_fd_pr__res_high_po w=0.35 l=180
XCc cz oa sky130_fd_pr__cap_mim_m3_1 w=24 l=24
* vbp decoupling to VDD (~0.3 pF, with the load gates): keeps vbp quiet at the ring's frequency
* (less coupled onto nbias); no larger, as it lowers the second stage's pole; M6's source is VDD,
* so vbp follows supply ripple through it as well
XCd vbp VDD sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* vrep snubber to VDD (like vrep's own MIM, so it adds no supply coupling): Rs ~300 kohm bounds
* vrep's resistance above ~0.8 MHz; Cs ~0.65 pF puts that corner below the crossover, and its
* time constant (~0.2 us) is the slow tail of the loop's settling. DC-blocked
XRs vrep sn VSS sky130_fd_pr__res_high_po w=0.35 l=323
XCs sn VDD sky130_fd_pr__cap_mim_m3_1 w=18 l=18
.ends ht_rbamp
