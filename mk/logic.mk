# CALIBRATION LOGIC
RTL_SOURCES := rtl/bandtrim_cal_cosim.sv rtl/bandtrim_cal.sv
ROUTED_NETLIST := build/flow/results/sky130hd/bandtrim_cal/base/6_final.v

.PHONY: rtl logic logic-netlist flow

rtl: build/rtl/bandtrim_cal.vvp

# The wrapper goes first so that its timescale also covers the logic.
build/rtl/bandtrim_cal.vvp: $(RTL_SOURCES)
	mkdir -p $(dir $@)
	iverilog -g2012 -s bandtrim_cal_cosim -o $@ $(RTL_SOURCES)

logic:
	benches/logic.sh

flow:
	benches/flow.sh

# the same testbench on the routed netlist of the last flow run
logic-netlist: $(ROUTED_NETLIST)
	benches/logic.sh $(ROUTED_NETLIST)
