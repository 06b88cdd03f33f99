# ORFS design configuration of puf_seq (sky130hd, 50 MHz). flow/run_flow.sh sets FLOW_ROOT
# (the project root) and builds in build/flow. Slow and fast corners from the kit's Liberty:
# ss 100 C 1.60 V and ff -40 C 1.95 V bracket the macro's 1.62 to 1.98 V and -40 to 85 C.
export DESIGN_NAME     = puf_seq
export DESIGN_NICKNAME = puf_seq
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(FLOW_ROOT)/rtl/puf_seq.sv
export SDC_FILE           = $(FLOW_ROOT)/flow/puf_seq.sdc
export SYNTH_HDL_FRONTEND = slang

export SC_LIB_DIR     = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# about 400 cells: a small core at low density leaves the router free
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55
export HOLD_SLACK_MARGIN  = 0.15
export SETUP_SLACK_MARGIN = 0.2
export TNS_END_PERCENT    = 100
