export DESIGN_NAME = solcim_sar
export DESIGN_NICKNAME = solcim_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(SOLCIM_ROOT)/rtl/solcim_sar.sv
export SDC_FILE = $(SOLCIM_ROOT)/flow/solcim_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The flow repairs each corner it is given, so both extremes are listed.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# PORTS
# Global placement buffers every port by default, with the kit's weakest buffer, a delay cell
# (clkdlybuf4s15_1). Each port here meets a kit cell of the column's interface a few microns away,
# so the buffers only added switching power, 0.26 uW at 100 kS/s.
export DONT_BUFFER_PORTS = 1

# FLOORPLAN
# A denser core shortens the gated clock nets, which switch at every edge of a conversion
# (1.448 uW at 30 % and 0.6, 1.418 uW here, with the same logic).
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.75

# CLOCK TREE
# Each clock of the logic is one kit OR gate below gated_clk and drives a few sinks, so the flow
# builds no tree: CTS skips gated_clk (flow/cts.tcl) and routing and STA take the nets as placed.
# Buffers there would run at 1 MHz on their own, and a tree on clk would run at 10 MHz while
# the logic idles (24.9 uW at 100 kS/s in the first flow run).
export CTS_ARGS = -no_insertion_delay -dont_use_dummy_load -clk_nets gated_clk
export PRE_CTS_TCL = $(SOLCIM_ROOT)/flow/cts.tcl

# REPORTS
# The flow's own stage reports estimate power from propagated activity, and OpenROAD crashes there
# (signal 11 in sta::Power::findActivity) on flops whose gate enable is their own next-state
# change. The figures here come from report.tcl with the workload's VCD, which runs.
export SKIP_REPORT_METRICS = 1
