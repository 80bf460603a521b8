# ORFS configuration of a made-up block; DESIGN_NAME below names its module
include $(dir $(DESIGN_CONFIG))logic_config.mk

export DESIGN_NAME = ring_counter
export VERILOG_FILES = $(abspath $(LOGIC_FLOW_DIR)/../rtl/ring_counter.sv)
