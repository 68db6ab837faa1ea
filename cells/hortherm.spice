* hortherm top level

* analog core
.subckt ht_core VDD VSS trim6 trim5 trim4 trim3 trim2 trim1 trim0 clk_ring en
Xiref VDD VSS nbias vswref vpb en ht_iref
Xtdac VDD VSS nbias vpb trim0 trim1 trim2 trim3 trim4 trim5 trim6 vbn vbnc en ht_tdac
Xamp  VDD VSS nbias vswref vrep vbp en ht_rbamp
Xring VDD VSS vbn vbnc vbp vrep ringp ringn ht_ring
Xd2s  VDD VSS nbias ringp ringn clk_ring en ht_d2s
.ends ht_core

* macro: analog core and counter
.subckt hortherm VDD VSS clk_ref rst_n start auto_pd k3 k2 k1 k0
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ count19 count18 count17 count16 count15 count14 count13 count12 count11 count10
+ count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 busy done fault
Xcore VDD VSS trim6 trim5 trim4 trim3 trim2 trim1 trim0 clk_ring en ht_core
Xcnt  VDD VSS clk_ref rst_n start auto_pd k3 k2 k1 k0 clk_ring
+ count19 count18 count17 count16 count15 count14 count13 count12 count11 count10
+ count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 busy done fault en ht_counter
.ends hortherm
