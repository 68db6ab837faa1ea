# Synthesis of ht_counter to sky130_fd_sc_hd cells: `yosys -c syn/ht_counter.tcl` (the Makefile's
# `counter` target). Writes build/ht_counter.v and build/ht_counter.json; syn/netlist.py turns the
# JSON into the SPICE subcircuit that ngspice simulates. The kit cells are read first as black
# boxes, so that the JSON gives each cell pin its direction.
yosys -import
set lib $::env(HD_LIB)
read_liberty -lib $lib
read_slang rtl/ht_counter.sv rtl/ht_clkgate.sv --top ht_counter
hierarchy -top ht_counter
synth -top ht_counter -flatten
dfflibmap -liberty $lib -dont_use *lpflow*
abc -liberty $lib -dont_use *lpflow* -dont_use *probe*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
tee -o build/ht_counter.stat stat -liberty $lib
write_verilog -noattr build/ht_counter.v
write_json build/ht_counter.json
