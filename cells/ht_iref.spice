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
* Current at tt 1.8 V 27 C: 3.57 uA total = core 2 x 0.5 uA + nbias copy 1.0 uA
*   + vswref branch 1.5 uA (diode ~1.0 uA, divider ~0.5 uA) + start-up pull-up XMSp ~0.07 uA.
* Measured (tt unless named; benches in the ht_iref run folder):
*   d ln(Iref)/dT = +0.32 %/C at 27 C; Iref 0.776 / 1.000 / 1.289 uA at -40 / 27 / 125 C.
*   Supply 1.62..1.98 V at 27 C: Iref +0.26 %/V, VDD - vswref +0.36 mV/V.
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
XMP1  x1 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58    ; L=16: low DIBL near the sat edge (supply rejection); 128 um2 for matching
XMP2  x2 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58    ; same as XMP1
XMP1c nc pc x1 VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58     ; cascode: weak inversion (low Vdsat); L=4 for gm*ro, 48 um2 keeps the Rp*C(pc) pole near 0.5 us
XMP2c pg pc x2 VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58     ; same as XMP1c
XRp   pg pc VSS sky130_fd_pr__res_high_po w=0.35 l=340                                        ; ~0.32 Mohm: I*Rp = Vsd(XMP1,2) - (Vsg2 - Vsgc), ~0.16 V at 27 C
* ---- NMOS setting pair, K = 4, and its cascodes
XRn   nc ng VSS sky130_fd_pr__res_high_po w=0.35 l=150                                        ; ~0.14 Mohm: lifts nc above ng so XM1/XM2 keep Vds > Vdsat + 90 mV
XM1c  ng nc a1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58        ; lvt cascode: low Vgs saves headroom; L=4 for gm*ro
XM1   a1 ng VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58      ; setting unit: W/L=1/24 -> Vgs-Vt ~ 0.3 V at 0.5 uA (bin 41)
XM2c  pc nc a2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58        ; same as XM1c: a2 = a1
XM2a  a2 ng rs VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58       ; K = 4 units of XM1, separate mismatch draws
XM2b  a2 ng rs VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2c_ a2 ng rs VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2d  a2 ng rs VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRs   rs VSS VSS sky130_fd_pr__res_high_po w=0.69 l=629.5                                     ; ~0.30 Mohm sets Iref (core 0.50 uA, dVgs ~ 0.15 V); w=0.69 halves the width-CD term
* ---- copy of the core current, x2, into the nbias unit diode (isolates the core from the DAC gates)
XMP3  x3 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2  ; 2 x XMP1 -> 1.0 uA
XMP3c nbias pc x3 VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=2 ; 2 x XMP1c, same Vsd on XMP3 as on XMP1/2
XMnb  nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; the shared nbias unit (brief): diode carrying Iref
* ---- vswref: lvt diode at ~Iref with a res_high_po divider across its Vsg
XMPd  vg vg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=3 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; Vsg ~ 0.80 V at 1 uA, tt 27 C
XRa   VDD vswref VSS sky130_fd_pr__res_high_po w=0.35 l=860                                  ; divider top, alpha = Ra/(Ra+Rb)
XRb   vswref vg VSS sky130_fd_pr__res_high_po w=0.35 l=860                                   ; divider bottom; Ra+Rb ~ 1.6 Mohm -> ~0.5 uA
XMsc  vg nc k VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3     ; cascode of the sink (gate nc like XM1c)
XMs   k ng VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3     ; 3 x XM1 -> 1.5 uA = diode ~1.0 + divider ~0.5
* ---- start-up: s is high only while nc is low (zero-current state); XMSi then pulls pc into nc
XMSp  s nc VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42    ; weak pull-up, lvt so it still lifts s at ss -40 C low VDD; ~70 nA once started (tt)
XMSd  s ng VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58       ; copy of XM1: holds s at ~0 V once the core runs (triode by design)
XMSi  pc s nc VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58             ; injector: off (Vgs < 0) once started
.ends ht_iref
