* ht_ring: replica-biased differential ring oscillator of hortherm, ~10 MHz, with its replica stage.
*
* Five current-starved differential delay stages in a ring (one inversion: stage 5's outputs cross back
* into stage 1) plus one replica stage, all drawn from one stage cell, ht_ring_stage.
* Stage: NMOS differential pair; tail = 4 tail unit stacks of the shared definition (Mt W=1 L=2 on vbn,
* Mc W=1 L=0.5 on vbnc, each 1 uA at code 64) drawn as separate instances; on each side a load of a
* pfet_01v8_lvt on vbp (triode) in parallel with a 200 kohm poly resistor to VDD; a node capacitor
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
* Frequency: 10.00 MHz at tt, 1.8 V, 27 C, code 64 with the real blocks (trim bench: untrimmed 99.96 %).
*
* The load (why a resistor beside the vbp device, and no diode device):
*  The ring's own temperature coefficient (tails and Vsw fixed) came from the load's shape, not from
*  C or Vsw: the vbp device works near the edge of saturation at the low level (Vsd = Vsw = 0.4 V), so
*  the node settles slowly there and the ring reaches only ~83 % of the replica's swing; that fraction
*  grows with the device's overdrive, which grows with temperature (mobility falls, vbp falls) and with
*  the tail current, so f fell -0.106 %/C and went as I^0.85. The diode device of the symmetric load
*  (conducting only in weak inversion at Vsw = 0.4 V < |Vt|) made it worse (-0.115 %/C at twice its
*  width, -0.093 %/C without it). Now a linear resistor carries ~half the current at Vsw and the vbp
*  device is small (less gate and junction charge on the node): the ring reaches 0.35..0.36 V of 0.40 V
*  at every temperature, the own coefficient is -0.043 %/C and f goes as I^0.93..0.95 (more DAC range
*  per code: code 127 gives 130 % of code 64's f at ss).
*  The vbp device's W/L sets vbp: 0.31 V at ss, 1.57 V, -40 C, 4 uA (>= 0.3 V), 0.67 V at tt 27 C.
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
*  Layout: MIM bottom plate (metal3) on VDD, top plate (metal4) on the output; the resistors and MOS caps
*  sit under the MIM caps.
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
* loads: vbp device in triode, minimum width (its channel charge on the node moved the ring's own
* coefficient: W=1 L=3.2 -0.080 %/C, W=0.42 L=1.34 -0.063 %/C at the same W/L); L=2.2 carries the
* ~2.3 uA that the resistor leaves at Vsw with vbp >= 0.31 V at ss, 1.57 V, -40 C (Vsg - |Vt| = 0.59 V
* >= Vsw + 50 mV there) and 0.67 V at tt 27 C
XMbn outn vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbp outp vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* linear part of the load: 200 kohm (2 uA at 0.4 V, ~half the tail; 663 squares of high_po, w=0.35
* l=215 um, body on VDD's n-well under the MIM caps); the replica loop still sets the total current at
* Vsw, so its spread and TC only move the pfet's share (150 k .. 300 k all gave -0.042 .. -0.051 %/C)
XRn outn VDD VDD sky130_fd_pr__res_high_po w=0.35 l=215.385
XRp outp VDD VDD sky130_fd_pr__res_high_po w=0.35 l=215.385
* node capacitors, ~40 % of the frequency-setting charge: MIM to VDD, 4.91 x 4.91 um (~48 fF)
XCn outn VDD sky130_fd_pr__cap_mim_m3_1 w=4.91 l=4.91
XCp outp VDD sky130_fd_pr__cap_mim_m3_1 w=4.91 l=4.91
* node capacitors, ~60 %: NMOS gate cap to VSS (gate on the output at 1.4..1.8 V, well inverted),
* W=3.76 L=2.5 (~80 fF); the total sized by the trim bench for 10.00 MHz at tt, code 64
XNn VSS outn VSS VSS sky130_fd_pr__nfet_01v8 W=3.76 L=2.5 nf=1 ad=1.09 as=1.09 pd=8.10 ps=8.10
XNp VSS outp VSS VSS sky130_fd_pr__nfet_01v8 W=3.76 L=2.5 nf=1 ad=1.09 as=1.09 pd=8.10 ps=8.10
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
