* ht_ring: replica-biased differential ring oscillator of hortherm, ~10 MHz, with its replica stage.
*
* Five current-starved differential delay stages in a ring (one inversion: stage 5's outputs cross back
* into stage 1) plus one replica stage, all drawn from one stage cell, ht_ring_stage.
* Stage: NMOS differential pair; tail = 4 tail unit stacks of the shared definition (Mt W=1 L=2 on vbn,
* Mc W=1 L=0.5 on vbnc, each 1 uA at code 64) drawn as separate instances; Maneatis symmetric load on
* each side (diode-connected pfet_01v8_lvt beside a pfet_01v8_lvt on vbp, in triode at the low level);
* a node capacitor on each output.
* Replica: the same stage with inp at VDD and inn at VSS (fully switched, as the ring's static state),
* its low-side output is vrep; ht_rbamp drives vbp so that vrep = vswref = VDD - 0.40 V.
* The low level sets the swing: Vsw = VDD - vrep; f ~ I / (C * Vsw).
*
* Ports  VDD VSS   supply
*        vbn vbnc  tail unit gate biases from ht_tdac (one unit stack sinks I_unit, 1 uA at code 64)
*        vbp       load bias from ht_rbamp (decoupled to VDD there)
*        vrep      replica low-side output, to ht_rbamp's + input (gate load only)
*        outp outn stage 5's outputs, to ht_d2s's input pair (nfet_01v8 W=1 L=0.5 per side)
* Current (tt, 1.8 V, 27 C, code 64): ring 5 x 4 uA = 20.0 uA, replica 4.0 uA; all from the tails.
* Frequency (tt, 1.8 V, 27 C, 4 uA tails, Vsw = 0.40 V, ideal bias and OTA): 10.00 MHz.
*
* Node capacitor: MIM (cap_mim_m3_1) from each output to VDD, chosen over the thin-oxide NMOS cap to VSS.
*  - Supply coupling: the outputs are referred to VDD (they swing VDD .. VDD-Vsw), so a cap to VDD
*    moves with the supply and needs no charge from the loads. Bench, tt, ideal bias: under 100 mVpp,
*    50 MHz square ripple the MIM ring shifts 0.00 %, the NMOS-cap ring +0.21 % (~0.7 C of the 1 C
*    limit); over a static 1.62 .. 1.98 V the MIM ring moves +0.2 %, the NMOS-cap ring -0.7 % (its
*    inversion capacitance still grows with the gate voltage).
*  - Spread: MIM +-11.5 % at cap corners against ~+-4 % for the MOS cap. It scales f alone, so the
*    one-point trim at 27 C removes it; it costs trim range in ht_tdac, not temperature error.
*  - Temperature coefficient: both small (kit MOS cap ~-40 ppm/C; the kit's MIM model has none;
*    silicon MIM is some tens of ppm/C), either is < 1 % of the ring's ~0.3 %/C.
*  - Area: 7.9 x 7.9 um each on metal3/metal4, over the stage's devices.
*  Layout: bottom plate (metal3) on VDD, top plate (metal4) on the output, so the bottom plate's
*  parasitic goes to VDD and not to the node.
*
* Dummies: stages 1-4 carry on each output a dummy of ht_d2s's input device (nfet_01v8 W=1 L=0.5,
* gate on the output, S/D/B at VSS) so that all five stages see the same load; stage 5 carries the real
* converter. Bench: stage 5's delay is within 0.1 % of the others'.

.subckt ht_ring_stage VDD VSS inp inn outp outn vbn vbnc vbp
* input pair: W=2 keeps Vgs low (tail at ~0.6 V at ss, 1.57 V, -40 C, so the tail stacks keep
* Vds - Vdsat >= 70 mV) and switches fully with 0.34 V of input swing; L=0.5 for matching
XM1 outn inp tail VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 outp inn tail VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail: 4 unit stacks of the shared definition (4 uA at code 64), separate instances for mismatch
XMc1 tail vbnc t1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt1 t1 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc2 tail vbnc t2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt2 t2 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc3 tail vbnc t3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt3 t3 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc4 tail vbnc t4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt4 t4 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* symmetric loads: the vbp device carries the tail current in triode at Vsd = 0.40 V; W/L = 1/2.4 puts
* vbp at 0.71 V at tt 27 C and 0.38 V at ss 1.57 V -40 C (Vsg - |Vt| = 0.55 V >= Vsw + 50 mV there);
* a longer L makes the load more linear (less own TC of the ring) but pushes vbp toward VSS at ss.
* The diode device is the same size (Maneatis' symmetric pair); at Vsw = 0.40 V < |Vt| it conducts
* only near the low level and in weak inversion.
XMdn outn outn VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=2.4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbn outn vbp  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=2.4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp outp outp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=2.4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbp outp vbp  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=2.4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* node capacitors: ~125 fF MIM to VDD (~2 fF/um2); with ~22 fF of devices ~147 fF a node, sized
* by simulation for 10.00 MHz at tt (the swing reaches 0.34 of 0.40 V, so td ~ 0.68 C Vsw / I)
XCn outn VDD sky130_fd_pr__cap_mim_m3_1 w=7.895 l=7.895
XCp outp VDD sky130_fd_pr__cap_mim_m3_1 w=7.895 l=7.895
.ends ht_ring_stage

.subckt ht_ring VDD VSS vbn vbnc vbp vrep outp outn
* the ring: stages 1-4 non-inverting (inp -> outp), the crossing outp/outn -> inn/inp of stage 1 is
* the ring's one inversion
XS1 VDD VSS outn outp p1 n1 vbn vbnc vbp ht_ring_stage
XS2 VDD VSS p1 n1 p2 n2 vbn vbnc vbp ht_ring_stage
XS3 VDD VSS p2 n2 p3 n3 vbn vbnc vbp ht_ring_stage
XS4 VDD VSS p3 n3 p4 n4 vbn vbnc vbp ht_ring_stage
XS5 VDD VSS p4 n4 outp outn vbn vbnc vbp ht_ring_stage
* dummies of ht_d2s's input device (W=1 L=0.5) on stages 1-4, so every stage has the same load
XD1p VSS p1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1n VSS n1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2p VSS p2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2n VSS n2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3p VSS p3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3n VSS n3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD4p VSS p4 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD4n VSS n4 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* replica stage: inp at VDD (the ring's high level), inn at VSS (fully off); its outn is vrep, its outp
* sits at VDD (rhi, internal)
XR VDD VSS VDD VSS rhi vrep vbn vbnc vbp ht_ring_stage
.ends ht_ring
