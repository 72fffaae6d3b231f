# MODEL
model_default_goal := $(.DEFAULT_GOAL)

MODEL_BUILD := build/model
# The parameter reader is a package, so it is compiled first.
MODEL_SOURCES := model/model_params.sv $(filter-out model/model_params.sv,$(sort $(wildcard model/*.sv))) rtl/rx_cal.sv

.PHONY: model-image cal-bench cal-reset

model-image: $(MODEL_BUILD)/model.vvp

# one image for every corner, numbers read at run time (+params=FILE)
$(MODEL_BUILD)/model.vvp: $(MODEL_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s model_tb -o $@ $(MODEL_SOURCES)

cal-bench:
	tb/cal_bench.sh build/cal_bench

cal-reset:
	tb/cal_reset.sh build/cal_reset

# Give the default goal back to an including Makefile.
ifneq ($(words $(MAKEFILE_LIST)),1)
.DEFAULT_GOAL := $(model_default_goal)
endif
