* ht_ring: differential ring oscillator and replica stage
* Ports: VDD VSS vbn vbnc vbp vrep outp outn
*
* A replica-biased ring near 10 MHz.
*
* Five current-starved differential delay stages in a ring (one inversion: stage 5's outputs cross back
* into stage 1) plus one replica stage, all drawn from one stage cell, ht_ring_stage.
* Stage: NMOS differential pair; tail = 4 tail unit stacks of the shared definition (Mt W=1 L=2 on vbn,
* Mc W=1 L=0.5 on vbnc, each 1 uA at code 64) drawn as separate instances; on each side a load of a
* pfet_01v8_lvt on vbp (triode at 4 uA); a node capacitor (two PMOS in accumulation, gate on VDD)
* on each output.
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
*
* Load: a plain pfet_01v8_lvt on vbp a side (no resistor, no diode device), in triode at the low
*  level. The replica loop holds Vsw over the whole tail range of corners and codes (1.8 uA at ss
*  -40 C code 0 to 8.7 uA at ff 125 C code 127) with vbp between ht_rbamp's follower ceiling
*  (VDD - 0.76 V) and its sink's floor (~0.2 V), which sets the load's W/L.
*
* Node capacitor: pfet_01v8 and pfet_01v8_lvt in accumulation, gates on VDD, the rail that the swing
*  is referred to; at the output only the pair's drains, the converter's (or dummy's) gate and the
*  capacitors' n-well junction are referred to VSS.
*
* Dummies: stages 1-4 carry on each output a dummy of ht_d2s's input device (nfet_01v8 W=1 L=0.5,
* gate on the output, S/D/B at VSS) so that all five stages see the same load; stage 5 carries the real
* converter.

.subckt ht_ring_stage VDD VSS inp inn outp outn vbn vbnc vbp
* input pair: W=2 keeps Vgs low (tail at >= 0.56 V at ss, 1.57 V, -40 C, so the tail stacks keep
* Vds - Vdsat >= 70 mV) and switches fully with 0.33 V of input swing; L=0.5 for matching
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
* load: one pfet_01v8_lvt on vbp per side; W/L = 0.46 from the vbp window (ss/sf 125 C, 1.62 V,
* code 127 at the sink's floor, fs 125 C, 1.98 V, code 0 below the follower's ceiling); W=1.3 L=2.85,
* 3.7 um2: sigma(Vt) 7.2 mV (13.89 mV*um), a third of 0.42 um2's. Its channel charge on the output
* grows as it goes deeper into triode (hot, high current): a node capacitance rising with temperature
XMbn outn vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.3 L=2.85 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMbp outp vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.3 L=2.85 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
* node capacitors, all MOS in accumulation with the gate on VDD and S/D/well on the output (Vgb 0 to
* 0.4 V): referred to VDD like the swing, so supply ripple needs no load charge to reach the node, and
* MOS only, so their shares do not move with the cap corner (MIM moves +-11.5 % there).
* pfet_01v8, 3.3 x 3.3 um (~55 fF mean over the swing): its capacitance falls as it warms, which
* cancels the load's coefficient above; its share against the lvt one sets that balance
XQn outn VDD outn outn sky130_fd_pr__pfet_01v8 W=3.3 L=3.3 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XQp outp VDD outp outp sky130_fd_pr__pfet_01v8 W=3.3 L=3.3 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
* pfet_01v8_lvt, 4.67 x 4.67 um (~48 fF): temperature-flat; with the drawn ring's wiring and wells
* the total sets 10.00 MHz at tt, 1.8 V, 27 C, code 64. Layout: XQ and XA of one output share one n-well on that output
XAn outn VDD outn outn sky130_fd_pr__pfet_01v8_lvt W=4.67 L=4.67 nf=1 ad=1.3543 as=1.3543 pd=9.92 ps=9.92
XAp outp VDD outp outp sky130_fd_pr__pfet_01v8_lvt W=4.67 L=4.67 nf=1 ad=1.3543 as=1.3543 pd=9.92 ps=9.92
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
