# bus8 with a VP band row that the floorplan does not have, so that the floorplan stage fails
include $(OTADI_ROOT)/flow/bus8/config.mk
export OTADI_VP_ROWS = 2 3 4 99
