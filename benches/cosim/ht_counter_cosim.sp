* ht_counter, co-simulated: its gate netlist on the kit's functional Verilog models (zero delay) in
* Icarus through d_cosim, with the same ports as the transistor-level netlist.
* Ports  VDD VSS clk_ref rst_n start auto_pd k_3..k_0 clk_ring count_19..count_0 busy done fault en
* Used where a row reads the count but not the counter's transistors (design review, SR9). clk_ring
* stays loaded by the kit cells that the gate netlist hangs on it (ht_counter_load, written by
* `make counter`; ht_counter must be among the run's cells, which brings the kit's cells), so ht_d2s
* drives its real load. Needs `make cosim` (build/ht_counter_cosim.vvp). $ROOT is the project's root.
.include $ROOT/build/ht_counter_load.spice
.subckt ht_counter_cosim VDD VSS clk_ref rst_n start auto_pd k_3 k_2 k_1 k_0 clk_ring
+ count_19 count_18 count_17 count_16 count_15 count_14 count_13 count_12 count_11 count_10
+ count_9 count_8 count_7 count_6 count_5 count_4 count_3 count_2 count_1 count_0 busy done fault en
Xload VDD VSS clk_ring ht_counter_load
* inputs: a logic level at VDD/2 of the supply (the cells' own switching point)
Ain [%vd(clk_ref VSS) %vd(rst_n VSS) %vd(start VSS) %vd(auto_pd VSS) %vd(k_3 VSS) %vd(k_2 VSS)
+ %vd(k_1 VSS) %vd(k_0 VSS) %vd(clk_ring VSS)]
+ [dclk_ref drst_n dstart dauto_pd dk3 dk2 dk1 dk0 dclk_ring] ht_cosim_in
Acnt [dclk_ref drst_n dstart dauto_pd dk3 dk2 dk1 dk0 dclk_ring]
+ [d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dbusy ddone dfault den]
+ ht_cosim
Aout [d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dbusy ddone dfault den]
+ [count_19 count_18 count_17 count_16 count_15 count_14 count_13 count_12 count_11 count_10
+ count_9 count_8 count_7 count_6 count_5 count_4 count_3 count_2 count_1 count_0 busy done fault en]
+ ht_cosim_out
.ends ht_counter_cosim
* XSPICE devices cut trtol to 1 for the whole circuit, which moves the ring's frequency against the
* other benches' runs (about 0.4 %) and costs 60 % more time: keep ngspice's default of 7
.options xtrtol=7
* bridges: 1 ps in, 1 ns out (an output edge of the kit's cells)
.model ht_cosim_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model ht_cosim_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
.model ht_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/ht_counter_cosim.vvp"] delay=0
