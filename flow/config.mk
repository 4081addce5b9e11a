export DESIGN_NAME = kaofold_clkgen
export DESIGN_NICKNAME = kaofold_clkgen
export PLATFORM = sky130hd

export VERILOG_FILES = rtl/kaofold_clkgen.sv
export SDC_FILE = flow/clkgen.sdc
export CLKGEN_SDC = flow/clkgen.sdc

# timing corners
liberty = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(liberty)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(liberty)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The core must be wider than the 27 um pitch of the power straps on met4 and met5.
export CORE_UTILIZATION = 15
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.5

# The delay chains set the phase gaps that the transistor benches judge, so the flow keeps
# their cells and nets as instantiated (flow/keep.tcl) and adds no port buffers. Elsewhere it
# may clone, resize and buffer, so the routed block is a timing and routing check of the logic
# and not the netlist that the transistor benches simulate.
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = flow/keep.tcl

# conb_1 needs a site of clearance on each side, set before every legalisation
export PRE_GLOBAL_PLACE_TCL = flow/padding.tcl
export PRE_DETAIL_PLACE_TCL = flow/padding.tcl
export PRE_CTS_TCL = flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = flow/padding.tcl

# The tree is built on the clk input alone. The generator's own gates carry the clock on
# to the flops, and the tree builder crashes (signal 11 in separateMacroRegSinks) when it
# follows them through the phase logic.
export CTS_ARGS = -clk_nets clk -sink_clustering_enable -repair_clock_nets

# timing repair once the tree is built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = flow/post_cts.tcl

export POST_FINAL_REPORT_TCL = flow/report.tcl
export NUM_CORES = 2
