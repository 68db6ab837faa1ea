* hortherm: temperature sensor macro, top level
* Ports: VDD VSS clk_ref rst_n start k3..k0 trim6..trim0 count19..count0 busy done fault (ht_core: the
* analog part, VDD VSS trim6..trim0 clk_ring). Included by the benches; not a sign-off cell.
*
* ht_iref -> nbias, vswref; ht_tdac (trim code) -> vbn, vbnc; ht_rbamp holds the replica's low level at
* vswref through vbp; ht_ring runs at ~10 MHz; ht_d2s squares stage 5 into clk_ring; ht_counter counts
* clk_ring over 2^k periods of clk_ref.
*
* Ports  VDD VSS                 supply, 1.62..1.98 V
*        clk_ref                 1 MHz reference clock
*        rst_n start k3..k0      counter control (ht_counter)
*        trim6..trim0            fused trim code, logic levels (trim0 is the LSB)
*        count19..count0 busy done fault   counter outputs
* ht_core is the analog part alone (ports VDD VSS trim6..trim0 clk_ring): the frequency benches use it
* and read the ring's edges; the system and power benches use hortherm, with the counter.
* The ring's nodes are reachable as xdut.<net> (ht_core) or xdut.xcore.<net> (hortherm): nbias vswref
* vbn vbnc vbp vrep ringp ringn, and clk_ring.
*
.subckt ht_core VDD VSS trim6 trim5 trim4 trim3 trim2 trim1 trim0 clk_ring
Xiref VDD VSS nbias vswref vpb ht_iref
Xtdac VDD VSS nbias vpb trim0 trim1 trim2 trim3 trim4 trim5 trim6 vbn vbnc ht_tdac
Xamp  VDD VSS nbias vswref vrep vbp ht_rbamp
Xring VDD VSS vbn vbnc vbp vrep ringp ringn ht_ring
Xd2s  VDD VSS nbias ringp ringn clk_ring ht_d2s
.ends ht_core

.subckt hortherm VDD VSS clk_ref rst_n start k3 k2 k1 k0
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ count19 count18 count17 count16 count15 count14 count13 count12 count11 count10
+ count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 busy done fault
Xcore VDD VSS trim6 trim5 trim4 trim3 trim2 trim1 trim0 clk_ring ht_core
Xcnt  VDD VSS clk_ref rst_n start k3 k2 k1 k0 clk_ring
+ count19 count18 count17 count16 count15 count14 count13 count12 count11 count10
+ count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 busy done fault ht_counter
.ends hortherm
