# two blocks in one configuration
include $(dir $(DESIGN_CONFIG))logic_config.mk

export DESIGN_NAME = ring_counter
export DESIGN_NAME = gray_counter
