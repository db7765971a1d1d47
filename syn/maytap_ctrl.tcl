# MAYTAP control logic synthesis
yosys -import
set liberty $::env(LIBERTY)

# read and elaborate
yosys read_liberty -lib $liberty
yosys read_slang -I build/design rtl/maytap_ctrl.sv --top maytap_ctrl
synth -top maytap_ctrl -flatten

# map to the kit cells, leaving out the low-power and zero-drive variants
dfflibmap -liberty $liberty -dont_use *lpflow* -dont_use *_0
abc -liberty $liberty -dont_use *lpflow* -dont_use *_0
opt_clean -purge

# one SPICE node per port bit
# Each constant bit gets its own tie cell and each port that only repeats another net gets a buffer, because
# the transistor netlist cannot join two ports in one node.
splitnets -ports
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge

# report and write
tee -o build/syn/maytap_ctrl.stat stat -liberty $liberty
write_json build/syn/maytap_ctrl.json
write_verilog -noattr build/syn/maytap_ctrl.v
