yosys -import

set liberty $::env(LIBERTY)
set out $::env(OUT)

read_liberty -lib $liberty
read_slang rtl/lanca_ctrl.sv --top lanca_ctrl
hierarchy -check -top lanca_ctrl
synth -top lanca_ctrl -flatten

# MAPPING
# Probe and lpflow cells are kept out, as in the kit's stock flow.
dfflibmap -liberty $liberty -dont_use *probe* -dont_use *lpflow*
abc -liberty $liberty -dont_use *probe* -dont_use *lpflow*
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets

# A SPICE subcircuit cannot join two of its ports, so ports driven by one net get a buffer each.
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge
check -assert

tee -o $out/lanca_ctrl.stat stat -liberty $liberty
write_json $out/lanca_ctrl.json
