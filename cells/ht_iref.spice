* Current and swing reference
.subckt ht_iref VDD VSS nbias vswref vpb en

* mirror, separate unit draws
XMP1u0 x1 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; lvt for the stack at 1.57 V; L=16 for matching; W=4 for the room at 1.62 V, hot, low sheet resistance
XMP1u1 x1 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1u2 x1 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1u3 x1 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1u4 x1 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1u5 x1 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2u0 x2 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2u1 x2 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2u2 x2 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2u3 x2 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2u4 x2 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2u5 x2 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1c ng pc x1 VDD sky130_fd_pr__pfet_01v8_lvt W=72 L=3 ad=20.88 as=20.88 pd=144.6 ps=144.6   ; weak inversion; W=72 keeps 50 mV on the mirror at ss -40 C with a small Rp; L=3 for supply rejection
XMP2c pg pc x2 VDD sky130_fd_pr__pfet_01v8_lvt W=72 L=3 ad=20.88 as=20.88 pd=144.6 ps=144.6
XRp pg pc VSS sky130_fd_pr__res_high_po w=0.35 l=42   ; the mirror's Vsd under its cascodes; no larger, as I*Rp comes off the right branch's room when hot

* setting pair, K = 4, and its cascodes
XM1c ng ng a1 VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; lvt and wide: a1 = Vgs(XM1) - Vgs(XM1c) still clears XM1's Vdsat
XM2c pc ng a2 VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1u0 a1 ng VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; 0.5 uA a unit, Vgs - Vt ~0.3 V: this inversion level sets the slope
XM1u1 a1 ng VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM1u2 a1 ng VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM1u3 a1 ng VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2u00 a2 ng rs VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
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
XRs rs VSS VSS sky130_fd_pr__res_high_po w=0.69 l=157.4   ; ~75 kohm for 2 uA a branch; w=0.69 halves the width-CD term

* DAC input, a copy of the right branch
XMD00 a3 ng rd VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; XM2 and XRs again: the degenerated side carries two thirds of the mirror's error that XM1's side does
XMD01 a3 ng rd VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD02 a3 ng rd VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD03 a3 ng rd VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD04 a3 ng rd VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD05 a3 ng rd VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD06 a3 ng rd VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD07 a3 ng rd VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD08 a3 ng rd VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD09 a3 ng rd VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD10 a3 ng rd VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD11 a3 ng rd VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD12 a3 ng rd VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD13 a3 ng rd VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD14 a3 ng rd VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD15 a3 ng rd VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRd rd VSS VSS sky130_fd_pr__res_high_po w=0.69 l=161.4   ; 2.5 % over XRs: centres the untrimmed frequency at code 64 on 10 MHz
XMDc vpb ng a3 VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; as XM2c, so a3 sits at a2

* nbias unit
XMP3u0 x3 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; half the mirror, 1 Iref
XMP3u1 x3 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3u2 x3 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3c nbias pc x3 VDD sky130_fd_pr__pfet_01v8_lvt W=36 L=3 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMnb nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* swing diode and divider
* The diode's current goes as 1/R^2 less the divider's 1/R, so its overdrive's share of Vsg, and with it
* the swing's coefficient, moves with the sheet resistance as Iref's own coefficient does. Keep that
* pairing: a diode fed by an R-independent current leaves Iref's drift in the slope.
XMPd vg vg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3.7 L=12 ad=1.073 as=1.073 pd=7.98 ps=7.98   ; Vsg ~0.84 V at ~1 uA; W/L sets the swing's coefficient, -0.025 %/C at tt
XRa VDD vswref VSS sky130_fd_pr__res_high_po w=0.35 l=814.4   ; alpha = Ra/(Ra+Rb) = 0.47 for 0.40 V at tt
XRb vswref vg VSS sky130_fd_pr__res_high_po w=0.35 l=905.6
XMs0 vg ng VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; three of XM1's units, no cascode: vg leaves room for none at ss, 100 C, 1.62 V, low sheet resistance; L=12 for its output resistance
XMs1 vg ng VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs2 vg ng VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=12 ad=0.145 as=0.145 pd=1.58 ps=1.58

* start-up: s is high only while ng is low; XMSi then pulls the mirror gates to VSS
XMSp  s ng se VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42    ; weak pull-up, lvt so that it still lifts s at ss -40 C low VDD
XMSe  se enb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42      ; cuts the pull-up while powered down, when ng is held low
XMSd  s ng VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=3 ad=0.145 as=0.145 pd=1.58 ps=1.58        ; four of XM1's units in current on a quarter of one unit's gate, so it outdraws XMSp at ff, high sheet, 1.98 V, cold
XMSi  pg s VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; injector, past the ng diode's slow start near Vt

* power-down
* With en low the mirror gates go to VDD and the NMOS gates to VSS, and s is held low. The start-up
* branch then starts the core again when en rises, whatever state the power-down left.
XEp enb en VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XEn enb en VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOp pg en VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; L=0.5 for low leakage into pg when on
XOg ng enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOb nbias enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOs s enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* lead on the left mirror's drain
* Split between the rails: under supply ripple the cascodes' rectification then cancels.
XCx  x1 VSS sky130_fd_pr__cap_mim_m3_1 w=36 l=36   ; ~2.6 pF each; sized with the mirror's gate area for the core's slow mode at ss -40 C, and it rings at 3.2 pF
XCxd x1 VDD sky130_fd_pr__cap_mim_m3_1 w=36 l=36
.ends ht_iref
