# anitrak_seq on sky130hd
export DESIGN_NAME = anitrak_seq
export PLATFORM = sky130hd

ANITRAK_FLOW := $(realpath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(realpath $(ANITRAK_FLOW)/../rtl/anitrak_seq.sv)
export SDC_FILE = $(ANITRAK_FLOW)/anitrak_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# synthesis
# The stock rule reads the period from the SDC as picoseconds, but ours is in
# ns, so it is given here.
export ABC_CLOCK_PERIOD_IN_PS = 50000
export ABC_AREA = 1

# corners
# The kit has no view at 125 C, so the slow corner is taken at 100 C and
# 1.60 V, below our 1.7 V supply.
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45

# timing repair
# The stock repair after clock tree synthesis is replaced by post_cts.tcl,
# which reads our SDC again with the tree built before it repairs.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ANITRAK_FLOW)/post_cts.tcl
export ANITRAK_SDC = $(SDC_FILE)

export OR_SEED = 1
