export DESIGN_NAME = aroref_chop
export DESIGN_NICKNAME = aroref_chop
export PLATFORM = sky130hd

export VERILOG_FILES = $(LOGIC_ROOT)/rtl/aroref_chop.sv
export SDC_FILE = $(LOGIC_ROOT)/flow/aroref_chop.sdc
export SYNTH_HDL_FRONTEND = slang

# one power stripe pitch of met4 and met5 must fit inside the core
export DIE_AREA = 0 0 40 40
export CORE_AREA = 4 4 36 36
export PLACE_DENSITY = 0.4

# decap cells fill the rows, so the gated supply carries their charge
export FILL_CELLS = sky130_fd_sc_hd__decap_12 sky130_fd_sc_hd__decap_8 sky130_fd_sc_hd__decap_6 \
    sky130_fd_sc_hd__decap_4 sky130_fd_sc_hd__decap_3 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_1

LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# the tree is timed again after the constraints are read once more
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOGIC_ROOT)/flow/post_cts.tcl
export LOGIC_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1
