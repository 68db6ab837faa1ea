* ht_iref -- hortherm current reference: cascoded constant-gm (beta-multiplier) core on
* sky130_fd_pr__res_high_po, a copy into the shared nbias unit diode, a pfet_01v8_lvt diode with a
* res_high_po divider for vswref, and a start-up branch.
*
* Ports (in order):
*   VDD     supply, 1.62..1.98 V (headroom checked at 1.57 V)
*   VSS     ground
*   nbias   gate of a diode-connected sky130_fd_pr__nfet_01v8 W=2 L=4 (source VSS) carrying Iref;
*           Iref = 1.00 uA at tt 1.8 V 27 C. Gate load only (ht_tdac mirrors it).
*   vswref  VDD - alpha*Vsg(pfet_01v8_lvt W=1 L=3 diode at ~1 uA), alpha = 0.50 (divider XRa/XRb);
*           VDD - vswref = 0.40 V at tt 27 C. Source impedance ~0.4 Mohm; MOS-gate load only.
*
* Current at tt 1.8 V 27 C: 3.48 uA total = core 2 x 0.5 uA + nbias copy 1.0 uA
*   + vswref branch ~1.4 uA (diode + divider) + start-up pull-up XMSp ~0.07 uA.
* Measured (tt unless named; benches in the settle run folder):
*   d ln(Iref)/dT = +0.32 %/C at 27 C; Iref 0.777 / 1.000 / 1.295 uA at -40 / 27 / 125 C.
*   Supply 1.62..1.98 V at 27 C: Iref +0.78 %/V (was 0.26 with L=16 mirrors, L=4 cascodes: the
*   price of the small gates), VDD - vswref +1.3 mV/V.
*   Settling (Iref within 1 %, after the end of a 1 us VDD ramp from 0 V): 1.7 us at ss -40 C 1.62 V,
*   1.7 us tt, 1.5 us ff 125 C 1.98 V (was ~15..22 us); a 1 ms ramp settles before the ramp ends.
*   Gate area on pg ~32 um2, pc ~12 um2, ng ~44 um2, nc ~9 um2 (was ~512 / 192 / 54 / 100 um2).
*   Process, 27 C 1.8 V: Iref x0.879 at the ss header (fet ss, res high), x1.218 at ff (fet ff, res low).
*   A copy of the nbias unit with its drain at 0.5 V sinks 0.991 x Iref (unit CLM, Vds 0.67 -> 0.5 V).
*
* Setting NMOS: XM1 / XM2a..d, sky130_fd_pr__nfet_01v8 W=0.5 L=12 (one unit each, K = 4).
*   Model bin: nshort_model.41 of sky130_fd_pr__nfet_01v8 (lmin 8 um .. lmax 20.2 um,
*   wmin 0.42 um .. wmax 0.55 um; ute = -1.674), well inside the bin on both W and L.
*   Iref is set by (W/L, K, Rs): M1 runs at Vgs - Vt ~ 0.3 V, where the mobility term lifts the
*   slope above the weak-inversion value (+0.20 %/C in this kit) while the R exponent stays < 2.
*
* Offset: Iref ~ dVgs/Rs with dVgs = V(rs) ~ 0.15 V. Pair sigma(Vt) = 3.36 mV*um/sqrt(W*L):
*   M1 (6 um2) 1.37 mV, M2 (4 x 6 um2) 0.69 mV -> sigma(Vos) ~ 1.5 mV, ~1 % of dVgs: ~1 % of Iref
*   and of its PTAT slope. M2 units are separate instances so each draws its own mismatch.
*
* Topology (no separate cascode-bias branches):
*   left  : VDD-XMP1-XMP1c-nc-XRn-ng-XM1c-a1-XM1-VSS   (NMOS diode side: gate of XM1 = ng)
*   right : VDD-XMP2-XMP2c-pg-XRp-pc-XM2c-a2-XM2-rs-XRs-VSS (PMOS diode side: gate of XMP1/2 = pg)
*   I*Rp sets the PMOS mirror's Vsd under its cascodes (gate pc); I*Rn plus the lvt NMOS cascodes
*   (gate nc) set Vds of XM1/XM2. Both cascode pairs share one gate each, so XMP1/XMP2 and
*   XM1/XM2 see the same Vds and Iref rejects the supply.
*
.subckt ht_iref VDD VSS nbias vswref
* ---- PMOS mirror, 1:1, lvt so the stack fits 1.57 V at ss -40 C
XMP1  x1 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; W/L=1/2 as before at 8 um2 (was W=8 L=16, 128 um2): pg carries 1/16 the gate area, the settling pole; sigma(Vt) ~1.6 mV, mirror not a setting device
XMP2  x2 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; same as XMP1
XMP1c nc pc x1 VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; cascode, weak inversion (W/L=3, low Vdsat); 3 um2 (was 48): pc pole Rp*C(pc) ~0.1 us; short L costs supply rejection (0.78 %/V)
XMP2c pg pc x2 VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; same as XMP1c
XRp   pg pc VSS sky130_fd_pr__res_high_po w=0.35 l=600   ; ~0.56 Mohm: I*Rp = 0.28 V (was 0.16): gives the short-L mirror Vsd - Vdsat >= 0.14 V at ss -40 C 1.57 V (less CLM)
* ---- NMOS setting pair, K = 4, and its cascodes
XRn   nc ng VSS sky130_fd_pr__res_high_po w=0.35 l=300   ; ~0.28 Mohm: lifts nc above ng so XM1/XM2 keep Vds - Vdsat >= 0.11 V at ss -40 C 1.57 V
XM1c  ng nc a1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; lvt cascode: low Vgs saves headroom; W=1 L=1 (was W=4 L=4) keeps nc light
XM1   a1 ng VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58      ; setting unit: W/L=1/24 -> Vgs-Vt ~ 0.3 V at 0.5 uA (bin 41)
XM2c  pc nc a2 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; same as XM1c: a2 = a1
XM2a  a2 ng rs VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58       ; K = 4 units of XM1, separate mismatch draws
XM2b  a2 ng rs VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2c_ a2 ng rs VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2d  a2 ng rs VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRs   rs VSS VSS sky130_fd_pr__res_high_po w=0.69 l=629.5                                     ; ~0.30 Mohm sets Iref (core 0.50 uA, dVgs ~ 0.15 V); w=0.69 halves the width-CD term
* ---- copy of the core current, x2, into the nbias unit diode (isolates the core from the DAC gates)
XMP3  x3 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2   ; 2 x XMP1 -> 1.0 uA (copy ratio is trimmed out; same unit so it tracks)
XMP3c nbias pc x3 VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2   ; 2 x XMP1c, same Vsd on XMP3 as on XMP1/2
XMnb  nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; the shared nbias unit (brief): diode carrying Iref
* ---- vswref: lvt diode at ~Iref with a res_high_po divider across its Vsg
XMPd  vg vg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=3 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; Vsg ~ 0.80 V at 1 uA, tt 27 C
XRa   VDD vswref VSS sky130_fd_pr__res_high_po w=0.35 l=871   ; divider top, alpha = Ra/(Ra+Rb) = 0.506 (XMs sizes the diode current slightly lower)
XRb   vswref vg VSS sky130_fd_pr__res_high_po w=0.35 l=849   ; divider bottom; Ra+Rb ~ 1.6 Mohm -> ~0.5 uA
XMsc  vg nc k VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3   ; cascode of the sink (gate nc like XM1c), small: nc load
XMs   k ng VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; one W=0.5 L=4 (~3 x XM1 current, 2 um2 instead of 18 um2 on ng); vswref needs ~1.5 uA, not a matched ratio
* ---- start-up: s is high only while nc is low (zero-current state); XMSi then pulls pg to VSS. The bare
*      core (XMSi open) stays at zero current: a start-up bench must fail without it
XMSp  s nc VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42    ; weak pull-up, lvt so it still lifts s at ss -40 C low VDD; ~70 nA once started (tt)
XMSd  s ng VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58       ; copy of XM1: holds s at ~0 V once the core runs (triode by design)
XMSi  pg s VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; injector: pulls pg (the mirror gates) straight to VSS while s is high; was pc->nc, whose current was limited by the ng diode near Vt (8 us at ss -40 C); off (Vgs ~0) once started
.ends ht_iref
