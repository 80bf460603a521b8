# ORFS configuration of the sequencer, read by flow/logic_flow.py
include $(dir $(DESIGN_CONFIG))logic_config.mk

export DESIGN_NAME = sequencer
export VERILOG_FILES = $(abspath $(LOGIC_FLOW_DIR)/../rtl/sequencer.sv)
