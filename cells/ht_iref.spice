* ht_iref: current and swing reference
* Ports: VDD VSS nbias vswref
*
* A cascoded constant-gm (beta-multiplier) core on sky130_fd_pr__res_high_po, a copy into the shared
* nbias unit diode, a pfet_01v8_lvt diode with a res_high_po divider for vswref, and a start-up branch.
*
* Ports (in order):
*   VDD     supply, 1.62..1.98 V (headroom checked at 1.57 V)
*   VSS     ground
*   nbias   gate of a diode-connected sky130_fd_pr__nfet_01v8 W=2 L=4 (source VSS) carrying Iref;
*           Iref = 1.0 uA at tt 1.8 V 27 C. Gate load only (ht_tdac mirrors it).
*   vswref  VDD - alpha*Vsg(pfet_01v8_lvt W=4 L=12 diode at ~1.5 uA), alpha ~0.49 (divider XRa/XRb);
*           VDD - vswref = 0.40 V at tt 27 C. MOS-gate load only.
*
* Core: 2 uA a branch (left: XMP1 -> XMP1c -> nc -> XRn -> ng -> XM1c -> XM1, NMOS diode side; right:
*   XMP2 -> XMP2c -> pg -> XRp -> pc -> XM2c -> XM2 (K = 4) -> rs -> XRs, PMOS diode side). The copy
*   XMP3 (half a side) feeds Iref into the nbias unit.
* Matching: the multiplier turns a mirror error e into about 3e of Iref (K = 4, moderate inversion),
*   so the lvt mirror (13.89 mV*um) is the setting device. pfet_01v8 does not fit: its Vsg (~1.3 V
*   at ss -40 C) leaves pg too low for the NMOS stack at 1.57 V. The mirror is therefore lvt, sized
*   for area at the largest Vov that the right branch's headroom leaves (XM2c, XM2 and the mirror
*   each saturated at ss -40 C 1.57 V; `make oppoint`), as separate unit instances W=2 L=16 (bin
*   L 8..20.2, the kit's longest lvt): 6 per side, 3 for the copy, 192 um2 a side. The left branch
*   (Vsd(sat) of XMP1 and XMP1c above nc = Vgs(XM1) + I*Rn) sets VDD min at ff 125 C, where both
*   Vovs are largest: the wider mirror and the small Rn keep it under 1.62 V.
* Setting NMOS: units of sky130_fd_pr__nfet_01v8 W=0.5 L=12 (bin nshort_model.41, ute -1.674) at
*   0.5 uA each, the inversion level that sets the slope (Vgs - Vt ~ 0.3 V): 4 for XM1, 16 for XM2,
*   separate instances so each draws its own mismatch.
*
.subckt ht_iref VDD VSS nbias vswref
* ---- PMOS mirror, 1:1, lvt so the stack fits 1.57 V at ss -40 C; W=1 L=16 units, separate draws
XMP1u0 x1 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; unit: W/L 2/16 at 0.33 uA: wide enough that Vsd(sat) leaves the left branch room at ff 125 C 1.62 V; 6 units = 192 um2 a side
XMP1u1 x1 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1u2 x1 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1u3 x1 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1u4 x1 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1u5 x1 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2u0 x2 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; same unit as XMP1, diode side (gate pg)
XMP2u1 x2 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2u2 x2 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2u3 x2 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2u4 x2 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2u5 x2 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1c nc pc x1 VDD sky130_fd_pr__pfet_01v8_lvt W=36 L=3 ad=10.44 as=10.44 pd=72.58 ps=72.58   ; cascode, weak inversion (W/L = 12, low Vdsat); L=3: gm*ro for supply rejection (its Vsd follows VDD) against the gate area on pc, which slows the core's settling
XMP2c pg pc x2 VDD sky130_fd_pr__pfet_01v8_lvt W=36 L=3 ad=10.44 as=10.44 pd=72.58 ps=72.58   ; same as XMP1c
XRp pg pc VSS sky130_fd_pr__res_high_po w=0.35 l=50   ; ~47 kohm: I*Rp ~0.09 V sets the mirror's Vsd under its cascodes (just over its Vsd(sat))
* ---- NMOS setting pair, K = 4, and its cascodes
XRn nc ng VSS sky130_fd_pr__res_high_po w=0.35 l=15   ; ~14 kohm: lifts nc just enough above ng for XM1/XM2's Vdsat; small, as nc sets XMP1c's Vsd at ff 125 C 1.62 V
XM1c ng nc a1 VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; lvt cascode, wide: low Vgs lets nc sit low
XM2c pc nc a2 VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; same as XM1c: a2 = a1
XM1u0 a1 ng VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58      ; setting unit: W/L=1/24 at 0.5 uA -> Vgs-Vt ~ 0.3 V (bin 41); 4 units
XM1u1 a1 ng VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM1u2 a1 ng VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM1u3 a1 ng VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2u00 a2 ng rs VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58      ; K = 4: 16 units of XM1's, separate draws
XM2u01 a2 ng rs VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2u02 a2 ng rs VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2u03 a2 ng rs VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2u04 a2 ng rs VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2u05 a2 ng rs VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2u06 a2 ng rs VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2u07 a2 ng rs VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2u08 a2 ng rs VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2u09 a2 ng rs VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2u10 a2 ng rs VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2u11 a2 ng rs VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2u12 a2 ng rs VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2u13 a2 ng rs VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2u14 a2 ng rs VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2u15 a2 ng rs VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRs rs VSS VSS sky130_fd_pr__res_high_po w=0.69 l=157.4          ; ~75 kohm sets Iref (2 uA a branch, dVgs ~ 0.15 V); w=0.69 halves the width-CD term
* ---- copy of the core current, 1/2, into the nbias unit diode (isolates the core from the DAC gates)
XMP3u0 x3 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; 3 units of XMP1's -> 1.0 uA
XMP3u1 x3 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3u2 x3 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3c nbias pc x3 VDD sky130_fd_pr__pfet_01v8_lvt W=18 L=3 ad=5.22 as=5.22 pd=36.58 ps=36.58   ; half of XMP1c: same Vsd on XMP3 as on XMP1/2
XMnb nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; the shared nbias unit (architecture): diode carrying Iref
* ---- vswref: lvt diode at ~1.5 uA with a res_high_po divider across its Vsg
XMPd vg vg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=12 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; Vsg ~ 0.80 V; 48 um2 (W/L 1/3): sigma(Vt) ~2 mV, 0.25 % of the swing
XRa   VDD vswref VSS sky130_fd_pr__res_high_po w=0.35 l=842.1   ; divider top, alpha = Ra/(Ra+Rb) = 0.490
XRb   vswref vg VSS sky130_fd_pr__res_high_po w=0.35 l=877.9   ; divider bottom; Ra+Rb ~ 1.6 Mohm -> ~0.5 uA
XMsc  vg nc k VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3   ; cascode of the sink (gate nc like XM1c), small: nc load
XMs   k ng VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; one W=0.5 L=4 (~3 x XM1 current, 2 um2 of gate on ng); vswref needs ~1.5 uA, not a matched ratio
* ---- start-up: s is high only while nc is low (zero-current state); XMSi then pulls pg to VSS. The bare
*      core (XMSi open) stays at zero current: a start-up bench must fail without it
XMSp  s nc VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42    ; weak pull-up, lvt so it still lifts s at ss -40 C low VDD; ~70 nA once started (tt)
XMSd  s ng VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58       ; copy of XM1: holds s at ~0 V once the core runs (triode by design)
XMSi  pg s VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; injector: pulls pg (the mirror gates) straight to VSS while s is high, past the ng diode's slow start near Vt; off (Vgs ~0) once started
* ---- settling: a lead on the left branch's mirror drain speeds the core's slow mode (pg, pc, ng); more rings.
*      Split between VSS and VDD: under supply ripple the rectification in the cascodes' Vsg then cancels
*      (all on VSS it lowered Iref's mean, all on VDD it raised it and the start-up slowed)
XCx  x1 VSS sky130_fd_pr__cap_mim_m3_1 w=36 l=20   ; ~1.5 pF MIM (linear, over the mirror)
XCxd x1 VDD sky130_fd_pr__cap_mim_m3_1 w=36 l=20   ; ~1.5 pF: with XCx critically damped at ss -40 C; 4 pF in all rings
.ends ht_iref
