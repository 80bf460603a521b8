# ORFS configuration of the converter's counter, read by flow/logic_flow.py
include $(dir $(DESIGN_CONFIG))logic_config.mk

export DESIGN_NAME = counter
export VERILOG_FILES = $(abspath $(LOGIC_FLOW_DIR)/../rtl/counter.sv)
