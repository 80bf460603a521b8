# the module name left to a make variable
include $(dir $(DESIGN_CONFIG))logic_config.mk

export DESIGN_NAME = $(TOP)
