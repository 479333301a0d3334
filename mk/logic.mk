COSIM_VVP := build/rtl/warlume_cal_cosim.vvp
COSIM_SOURCES := rtl/warlume_cal.sv benches/cosim/warlume_cal_cosim.sv

.PHONY: rtl logic-test

rtl: $(COSIM_VVP)

# d_cosim takes the first root module as the co-simulated top, so the root is named
$(COSIM_VVP): $(COSIM_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s warlume_cal_cosim -o $@ $(COSIM_SOURCES)

logic-test: $(COSIM_VVP)
	tests/logic/run_logic_tests.sh
