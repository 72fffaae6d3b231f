# RX_CAL
rx_cal_default_goal := $(.DEFAULT_GOAL)

RX_CAL_BUILD := build/rx_cal
RX_CAL_RTL := rtl/rx_cal.sv
RX_CAL_COSIM_RTL := $(RX_CAL_RTL) rtl/rx_cal_cosim.sv

.PHONY: rx_cal rx_cal_lint rx_cal_tile_check

rx_cal: $(RX_CAL_BUILD)/rx_cal.vvp

# d_cosim image, loaded by benches/rx_cal_tile.sp
$(RX_CAL_BUILD)/rx_cal.vvp: $(RX_CAL_COSIM_RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s rx_cal_cosim -o $@ $(RX_CAL_COSIM_RTL)

# no compiler warning, no latch
rx_cal_lint: $(RX_CAL_BUILD)/yosys.log

$(RX_CAL_BUILD)/yosys.log: $(RX_CAL_RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $(RX_CAL_BUILD)/lint.vvp $(RX_CAL_RTL) > $(RX_CAL_BUILD)/iverilog.log 2>&1
	! grep . $(RX_CAL_BUILD)/iverilog.log
	yosys -l $@.tmp -p "read_slang $(RX_CAL_RTL); synth -top rx_cal; check -assert; select -assert-none t:*latch*" > /dev/null
	mv $@.tmp $@

# Plain ngspice run of the tile. ngspice expands $ROOT in .include but passes
# sim_args on unexpanded and in lower case, so the run folder holds a
# directory named $root that leads to the image. The tile's search ends at an
# end code, so cal_short is high for the calibration and its extra vote, 288 ns.
RX_CAL_TILE_RUN := $(RX_CAL_BUILD)/tile_check

rx_cal_tile_check: $(RX_CAL_BUILD)/rx_cal.vvp benches/rx_cal_tile.sp benches/cal_tile_check.sp
	mkdir -p '$(RX_CAL_TILE_RUN)/$$root/build/rx_cal'
	ln -sfn $(CURDIR)/$(RX_CAL_BUILD)/rx_cal.vvp '$(RX_CAL_TILE_RUN)/$$root/build/rx_cal/rx_cal.vvp'
	cd $(RX_CAL_TILE_RUN) && ROOT=$(CURDIR) ngspice -b $(CURDIR)/benches/cal_tile_check.sp > cal_tile_check.log 2>&1
	grep -E '^(Total analysis time|[a-z0-9_]+ = )' $(RX_CAL_TILE_RUN)/cal_tile_check.log
	grep -q '^trim_code = 13$$' $(RX_CAL_TILE_RUN)/cal_tile_check.log
	grep -q '^strim0_code = 21$$' $(RX_CAL_TILE_RUN)/cal_tile_check.log
	grep -q '^strim1_code = 0$$' $(RX_CAL_TILE_RUN)/cal_tile_check.log
	grep -q '^cal_fail = 1$$' $(RX_CAL_TILE_RUN)/cal_tile_check.log
	awk '/^cal_short_high_ns = / { seen = 1; bad = $$3 < 287.5 || $$3 > 288.5 } END { exit !seen || bad }' $(RX_CAL_TILE_RUN)/cal_tile_check.log

# Give the default goal back to an including Makefile.
ifneq ($(words $(MAKEFILE_LIST)),1)
.DEFAULT_GOAL := $(rx_cal_default_goal)
endif
