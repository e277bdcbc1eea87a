# trim_sar on sky130hd with the stock flow
export DESIGN_NAME = trim_sar
export DESIGN_NICKNAME = trim_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(BUNZCD_ROOT)/rtl/trim_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(BUNZCD_ROOT)/flow/trim_sar.sdc

# Liberty corners for repair, with SLOW_LIB_FILES and FAST_LIB_FILES set by flow.sh
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# Floorplan
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5 5 65 65
export PLACE_DENSITY = 0.5
