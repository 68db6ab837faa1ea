* ht_d2s: differential-to-CMOS converter
* Ports: VDD VSS nbias inp inn clk_ring
*
* The ring's outputs swing 0.34..0.40 V just below VDD. An NMOS pair steers a 2 uA tail into two
* pfet_01v8_lvt diodes; one side is mirrored straight to the output, the other through an NMOS mirror,
* so the output node is pulled to one rail or the other by whole branch currents (rail-to-rail, unlike a
* five-transistor OTA whose low level is its tail node). Two inverters square the edges and drive the
* counter's clock pins.
*
* Ports  VDD VSS  supply
*        nbias    gate of ht_iref's unit diode (nfet_01v8 W=2 L=4 carrying Iref, 1 uA at tt 27 C)
*        inp inn  stage 5's outp/outn (ht_ring carries a dummy of XM1/XM2 on stages 1-4)
*        clk_ring CMOS ring clock to ht_counter; high while inp is below inn
* Current at tt, 1.8 V, 27 C: tail 2 uA + mirrored branches 2 uA (each carries the tail current half
* of the period) + inverters, about 4.5 uA (budget 5 uA).
*
.subckt ht_d2s VDD VSS nbias inp inn clk_ring en
* input pair: the size ht_ring's dummies copy (W=1 L=0.5); 2 uA switches fully with 0.34 V of input
XM1 a inp tail VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 b inn tail VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail: two nbias units -> 2 uA
XM5a tail nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5b tail nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt diodes: Vsg ~ 0.6 V at 2 uA keeps a and b above the pair's gate - Vt,n (inputs sit ~0.2 V below
* VDD: Vsg must stay below 0.2 V + Vt,n); short L for speed
XM3 a a vd VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 b b vd VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* b side mirrored to the output (pull-up); a side mirrored through c to the output (pull-down)
XM6 o b vd VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7 c a vd VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8 c c VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 o c VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inverters: the first is long (L=0.5) to cut its crowbar current on the mirror's slow edges; the
* second drives the counter's clock pins (a few flops and the clock gate, ~15 fF)
XI1p o1 o VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI1n o1 o VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2p clk_ring o1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2n clk_ring o1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* power-down: o held low, so clk_ring stays low and the counter sees no edge
* The lvt diodes and mirrors sit on a switched supply vd: with en low XM6 and XM7 would each leak
* about 1.3 uA at ff, 125 C with their gates at VDD.
XHd vd enb VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; drops 14 mV at tt, 26 mV at ff hot; L=0.15 would leak 0.2 uA hot
XEp enb en VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XEn enb en VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOo o enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ht_d2s
