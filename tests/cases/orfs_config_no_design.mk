# the module named in a comment and in a variable that ORFS never sees: DESIGN_NAME = ring_counter
include $(dir $(DESIGN_CONFIG))logic_config.mk

DESIGN_NAME ?= ring_counter
