# CAL_FLOW
cal_flow_default_goal := $(.DEFAULT_GOAL)

.PHONY: cal-flow

# rx_cal through OpenROAD-flow-scripts at the slow and fast corners
cal-flow:
	flow/cal_flow.sh build/cal_flow

# Give the default goal back to an including Makefile.
ifneq ($(words $(MAKEFILE_LIST)),1)
.DEFAULT_GOAL := $(cal_flow_default_goal)
endif
