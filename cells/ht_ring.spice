* ht_ring: replica-biased differential ring oscillator of hortherm, ~10 MHz, with its replica stage.
*
* Five current-starved differential delay stages in a ring (one inversion: stage 5's outputs cross back
* into stage 1) plus one replica stage, all drawn from one stage cell, ht_ring_stage.
* Stage: NMOS differential pair; tail = 4 tail unit stacks of the shared definition (Mt W=1 L=2 on vbn,
* Mc W=1 L=0.5 on vbnc, each 1 uA at code 64) drawn as separate instances; on each side a load of a
* pfet_01v8_lvt on vbp (triode at 4 uA); a node capacitor
* (MIM to VDD and NMOS gate cap to VSS) on each output.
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
* Frequency: 10.00 MHz at tt, 1.8 V, 27 C, code 64 with the real blocks (trim bench: untrimmed 100.01 %).
*
* The load (ring3: a plain pfet_01v8_lvt on vbp, no resistor, no diode device):
*  The replica loop must hold Vsw over the whole tail range of corners and codes: 1.79 uA (ss -40 C
*  code 0) .. 5.8 uA (ss 125 C code 127) .. 8.7 uA (ff 125 C code 127), with vbp between ht_rbamp's
*  follower ceiling (VDD - 0.76 V: 0.83 V ss -40 C, 1.04 V tt, 1.23 V ff) and ~0.2 V. A resistor beside
*  the vbp device carries ~Vsw/R at every current, so the device must cover a wider current ratio:
*  with 200 kohm the resistor alone fell short of Vsw at the low end (loop railed at ss code 0), with
*  300..500 kohm and a stronger device the low end needed vbp above the ceiling (tt/ff code 0 railed).
*  Without the resistor one device spans it (real blocks, loop bench): vbp 0.61/0.46 V at ss -40 C
*  codes 0/127, 0.35 V at ss 125 C code 118, 1.05 V at ff code 0, 0.88 V at tt code 0.
*  Cost: the own coefficient (tails and Vsw fixed, ideal bias) is -0.070 %/C (-0.043 with the
*  resistor); a 1 Mohm resistor gained only 0.004 %/C and cost the ff code-0 loop gain (11 -> fail).
*  Vsw at ss, 1.57 V, -40 C, 4 uA: Vsg - |Vt| = 0.53 V >= Vsw + 50 mV (triode); at 1.8 uA (code 0) the
*  device is saturated at the low level (0.35 V), which the loop still regulates.
*
* Node capacitor: ~40 % MIM to VDD + ~60 % NMOS gate cap to VSS (by frequency share).
*  - Spread: MIM is +-11.5 % at the cap corners, the MOS cap ~+-4 %. With MIM alone the untrimmed f was
*    75.0 % (ss) .. 142.7 % (ff), and the ss part could not be trimmed (DAC reaches ~130 % of code 64);
*    all MOS cap: 84.3 .. 123.8 %; this mix: 79.6 .. 131.2 %.
*  - Supply: a cap to VDD moves with the supply and needs no load charge; a cap to VSS must be recharged
*    through the loads when VDD steps, and its inversion capacitance grows with the gate voltage.
*    tt, ideal bias, 1.62 -> 1.98 V: MIM alone +0.26 %, MOS alone -0.69 %, this mix -0.25 %;
*    100 mVpp 50 MHz square ripple: MIM 0.00 %, MOS +0.29 %, this mix +0.12 % (ff 125 C: -0.24 %, +0.09 %).
*  - The mix is the most MOS cap that keeps the ripple shift well under 1 C at ~0.2-0.25 %/C.
*  Layout: MIM bottom plate (metal3) on VDD, top plate (metal4) on the output; the MOS caps sit under the MIM caps.
*
* Dummies: stages 1-4 carry on each output a dummy of ht_d2s's input device (nfet_01v8 W=1 L=0.5,
* gate on the output, S/D/B at VSS) so that all five stages see the same load; stage 5 carries the real
* converter.

.subckt ht_ring_stage VDD VSS inp inn outp outn vbn vbnc vbp
* input pair: W=2 keeps Vgs low (tail at >= 0.56 V at ss, 1.57 V, -40 C, so the tail stacks keep
* Vds - Vdsat >= 70 mV) and switches fully with 0.35 V of input swing; L=0.5 for matching
* (W=1 or W=4 moves the ring's own coefficient by < 0.002 %/C)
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
* load: one pfet_01v8_lvt on vbp per side, W/L = 0.42 (W=0.42 L=1, 0.42 um2 of gate, half the old
* channel charge). W/L from the vbp window: W=0.5 L=1 left ff code 0 at vbp 1.09 V (loop gain 11,
* too near the 1.23 V ceiling); W=0.42 L=1.5 let vbp reach 0 V at ss 125 C, 6 uA. This size: loop
* gain >= 24 at every corner/code, vbp 0.35 V at ss 125 C code 118, 0.37 V at ss 1.57 V -40 C 4 uA
XMbn outn vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbp outp vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* node capacitors, ~40 % of the frequency-setting charge: MIM to VDD, 5.155 x 5.155 um (~53 fF);
* re-sized with the NMOS part (x1.10 both) for 10.00 MHz at tt code 64 after the load change
XCn outn VDD sky130_fd_pr__cap_mim_m3_1 w=5.155 l=5.155
XCp outp VDD sky130_fd_pr__cap_mim_m3_1 w=5.155 l=5.155
* node capacitors, ~60 %: NMOS gate cap to VSS (gate on the output at 1.4..1.8 V, well inverted),
* W=4.145 L=2.5 (~88 fF); the total sized by the trim bench for 10.00 MHz at tt, code 64
XNn VSS outn VSS VSS sky130_fd_pr__nfet_01v8 W=4.145 L=2.5 nf=1 ad=1.202 as=1.202 pd=8.87 ps=8.87
XNp VSS outp VSS VSS sky130_fd_pr__nfet_01v8 W=4.145 L=2.5 nf=1 ad=1.202 as=1.202 pd=8.87 ps=8.87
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
