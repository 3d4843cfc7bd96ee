# The controller's settings serve this block unchanged, so only the design and its source are set here.
include $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))/../lw_ctrl/config.mk

# DESIGN
export DESIGN_NAME = lw_settle
export DESIGN_NICKNAME = lw_settle
export VERILOG_FILES = $(LW_ROOT)/rtl/lw_settle.sv
