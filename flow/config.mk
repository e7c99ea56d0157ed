# ORFS design of cal_seq; flow/run.tcl sets SRAM_ABB_ROOT and the corners
export DESIGN_NAME     = cal_seq
export DESIGN_NICKNAME = cal_seq
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(SRAM_ABB_ROOT)/rtl/cal_seq.sv
export SDC_FILE           = $(SRAM_ABB_ROOT)/flow/cal_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
