* ht_tdac: 7-bit trim current DAC
* Ports: VDD VSS nbias trim0 trim1 trim2 trim3 trim4 trim5 trim6 vbn vbnc
*
* Binary-weighted PMOS DAC for the ring's tails.
*   nbias   in : gate of ht_iref's diode unit (nfet_01v8 W=2 L=4 carrying Iref, 1 uA at tt 27 C)
*   trim<i> in : static logic level 0 / VDD; a bit at VDD adds its 2^i units (trim0 = LSB)
*   vbn     out: tail-unit gate (Mt, nfet_01v8 W=1 L=2); vbnc out: tail-unit cascode gate
*                (Mc, nfet_01v8 W=1 L=0.5). Gate loads only (24 unit stacks in the ring).
* Parameter: B (default 128) = units always on; I_u = Iref/(B+64), so one unit stack sinks
*   I_unit = Iref*(B+code)/(B+64): 1 uA at code 64, B/(B+64) at code 0, (B+127)/(B+64) at 127;
*   the DAC sinks 4 I_unit into its 4 diode stacks, so each carries what one ring tail stack does.
*   To change B edit only the default below; the reference diode follows as B+64 units.
*
* How it works: XN1a..d copy 4 Iref (ht_iref's unit, 4 draws) into a reference diode of B+64
*   identical PMOS units. The DAC is B always-on units plus 2^i units per bit, all the same
*   cascoded unit (mirror + switch + cascode), so the output is a ratio of identical units
*   and the code never moves the temperature coefficient. The units' current sums into a
*   low-voltage cascode diode (4 unit stacks, separate instances, vbn on top) that sets vbn;
*   vbnc comes from a diode fed with ~Iref/2, as in the shared ideal generator.
* Switches: PMOS in series with each unit, between mirror and cascode, chosen over steering
*   to a dump because the trim is static (set once at 27 C, no glitch or settling concern):
*   an off bit draws no current (saves up to 0.33 uA) and needs no dump node held at vbn.
*   The switch sits below the mirror drain, where its source is at ~VDD-0.25 V, so Vsg is
*   large and its drop is < 1 mV; the cascode above the output hides it. The reference and
*   the B units carry an always-on switch (gate at VSS) so every unit has the same stack.
* Current: input 4 Iref, output 4 I_unit (8 uA together at code 64), vpc and vbnc branches ~0.5 uA each.
* Matching: bits, B and reference are m-copies of one unit (m=2^i, mult=m): in a Monte Carlo
*   run m-copies share one mismatch draw, scaled by 1/sqrt(mult) by the kit.
*
.subckt ht_tdac VDD VSS nbias trim0 trim1 trim2 trim3 trim4 trim5 trim6 vbn vbnc params: B=128
* --- input: copy of Iref, cascoded so its drain does not follow VDD
XN1a n1 nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 4 copies of ht_iref's unit (4 Iref), separate draws, so the input copy averages
XN1b n1 nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1c n1 nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1d n1 nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNC vpb vbnc n1 VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; cascode, gate vbnc; lvt and wide (4 Iref) for a low Vgs: n1 ~0.37 V at tt, Vds-Vdsat >= 0.1 V for XN1 and XNC at ss -40 C 1.57 V
* --- PMOS reference diode: B+64 units, low-voltage cascode diode (gate vpb at cascode drain)
XPR sr vpb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={B+64} mult={B+64} ; unit: W=1 L=4 at ~5 nA (weak inversion); 4 um2: keeps vpb's gate load near 10 pF, MSB-carry DNL sigma ~0.5 LSB
XSR cr VSS sr VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={B+64} mult={B+64} ; always-on dummy switch: same stack as the DAC units
XCR vpb vpc cr VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={B+64} mult={B+64} ; cascode unit, gate vpc
* --- always-on part: B units
XPB sb vpb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={B} mult={B} ; B units, B = 119..146, default 128
XSB cb VSS sb VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={B} mult={B} ; always-on dummy switch
XCB vbn vpc cb VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={B} mult={B} ; cascode
* --- trim bits: 2^i units each, PMOS series switch driven by a local inverter (bit high = on)
XIP0 tb0 trim0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; inverter: switch gate low when trim0 high
XIN0 tb0 trim0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP0 s0 vpb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1 ; bit 0: 1 unit(s)
XS0 c0 tb0 s0 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1 mult=1 ; series switch, L=0.5 for low off-leakage
XC0 vbn vpc c0 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1 mult=1 ; cascode
XR0 c0 tb0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; off bit: holds c0 at VSS so its cascode is off and cannot bleed into vbn
XIP1 tb1 trim1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; inverter: switch gate low when trim1 high
XIN1 tb1 trim1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP1 s1 vpb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 ; bit 1: 2 unit(s)
XS1 c1 tb1 s1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 mult=2 ; series switch, L=0.5 for low off-leakage
XC1 vbn vpc c1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 mult=2 ; cascode
XR1 c1 tb1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; off bit: holds c1 at VSS so its cascode is off and cannot bleed into vbn
XIP2 tb2 trim2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; inverter: switch gate low when trim2 high
XIN2 tb2 trim2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2 s2 vpb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 ; bit 2: 4 unit(s)
XS2 c2 tb2 s2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 mult=4 ; series switch, L=0.5 for low off-leakage
XC2 vbn vpc c2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 mult=4 ; cascode
XR2 c2 tb2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; off bit: holds c2 at VSS so its cascode is off and cannot bleed into vbn
XIP3 tb3 trim3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; inverter: switch gate low when trim3 high
XIN3 tb3 trim3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP3 s3 vpb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 ; bit 3: 8 unit(s)
XS3 c3 tb3 s3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 mult=8 ; series switch, L=0.5 for low off-leakage
XC3 vbn vpc c3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 mult=8 ; cascode
XR3 c3 tb3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; off bit: holds c3 at VSS so its cascode is off and cannot bleed into vbn
XIP4 tb4 trim4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; inverter: switch gate low when trim4 high
XIN4 tb4 trim4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP4 s4 vpb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16 ; bit 4: 16 unit(s)
XS4 c4 tb4 s4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16 mult=16 ; series switch, L=0.5 for low off-leakage
XC4 vbn vpc c4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16 mult=16 ; cascode
XR4 c4 tb4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; off bit: holds c4 at VSS so its cascode is off and cannot bleed into vbn
XIP5 tb5 trim5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; inverter: switch gate low when trim5 high
XIN5 tb5 trim5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP5 s5 vpb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32 ; bit 5: 32 unit(s)
XS5 c5 tb5 s5 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32 mult=32 ; series switch, L=0.5 for low off-leakage
XC5 vbn vpc c5 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32 mult=32 ; cascode
XR5 c5 tb5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; off bit: holds c5 at VSS so its cascode is off and cannot bleed into vbn
XIP6 tb6 trim6 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; inverter: switch gate low when trim6 high
XIN6 tb6 trim6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP6 s6 vpb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64 mult=64 ; bit 6: 64 unit(s)
XS6 c6 tb6 s6 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=64 mult=64 ; series switch, L=0.5 for low off-leakage
XC6 vbn vpc c6 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=64 mult=64 ; cascode
XR6 c6 tb6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; off bit: holds c6 at VSS so its cascode is off and cannot bleed into vbn
* --- cascode bias vpc and vbnc branch (~Iref/2 each)
XNB vpc nbias VSS VSS sky130_fd_pr__nfet_01v8 W=1.9 L=8 ad=0.55 as=0.55 pd=4.38 ps=4.38 ; ~0.53 uA from nbias (vbnc branch a bit above the shared 0.5 uA: Mt margin at code 127); L=8 for low Vds sensitivity
XPC vpc vpc VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=4 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; diode: vpc = VDD - Vsg, sets unit Vsd ~0.3 V at tt (>=0.1 V at ss -40 C 1.57 V)
XPV vbnc vpc VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=4 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; copy of XPC feeding the vbnc diode
XMB vbnc vbnc VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; vbnc ~ Vgs(Mc)+Vdsat(Mt)+margin, as the shared generator
* --- output: one tail unit stack as a low-voltage cascode diode, vbn on top
XMC1 vbn vbnc xo1 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; = ring tail Mc
XMT1 xo1 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=16 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; = ring tail Mt; 4 stacks, separate draws, each sinks one I_unit
XMC2 vbn vbnc xo2 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT2 xo2 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMC3 vbn vbnc xo3 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT3 xo3 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMC4 vbn vbnc xo4 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT4 xo4 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
* --- slew helper: at power-up vpb is coupled to VDD and the 1 uA input would slew ~20 pF;
*     while the units are off, ks is low, kn high and XKD pulls vpb down; it turns off once
*     16 units' current (~80 nA) exceeds the ~33 nA sink (vpb within ~50 mV of final).
XKS ks vpb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 ; sense: 4 units (same W, L as the units, each at 4x), ~80 nA at final vpb
XKN1 ks nbias kx VSS sky130_fd_pr__nfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; ~33 nA sink from nbias: two L=15 in series
XKN2 kx nbias VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XKIP kn ks VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; inverter, long L limits crossing current
XKIN kn ks VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKD vpb kn VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pull-down, off (Vgs=0) in operation; L=1 for low leakage
.ends ht_tdac
