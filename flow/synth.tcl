yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out [expr {[info exists ::env(SYNTH_DIR)] ? $::env(SYNTH_DIR) : "build/logic"}]

# READ
# The kit's cells are read first, so the RTL may instantiate them by name.
read_liberty -lib $liberty
read_slang -D SYNTHESIS --top solcim_sar rtl/solcim_sar.sv
hierarchy -check -top solcim_sar

# MAP
synth -top solcim_sar -flatten
set avoid {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*}
dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
opt_clean -purge

# TIES AND PORTS
# Each port becomes its own SPICE node, so a port wired straight to another net gets a buffer.
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean

# CHECK AND WRITE
check -assert
tee -o $out/cells.txt stat -liberty $liberty
write_verilog -noattr $out/solcim_sar.v
write_json $out/solcim_sar.json
