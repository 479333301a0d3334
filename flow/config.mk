flow_folder := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
sky130_lib := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

ifeq ($(strip $(PDK_ROOT)),)
  $(error PDK_ROOT must name the folder that holds sky130A)
endif

export DESIGN_NAME = warlume_cal
export DESIGN_NICKNAME = warlume_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(flow_folder)/../rtl/warlume_cal.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(flow_folder)/warlume_cal.sdc

# the flow reads the period out of the SDC only where it is a literal
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# the cts step unsets SDC_FILE before its post hook, which reads the constraints again
export WARLUME_SDC = $(flow_folder)/warlume_cal.sdc

# floorplan
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 64.6

# ss at 1.60 V, the nearest library below the specification's 1.62 V, and the kit's fastest ff
export CORNERS = slow fast
export SLOW_LIB_FILES = $(sky130_lib)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(sky130_lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# timing repair after the tree, against port delays that count from the mean clock arrival
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_folder)/post_cts.tcl

# tie cell padding before every legalisation
export PRE_DETAIL_PLACE_TCL = $(flow_folder)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(flow_folder)/padding.tcl
export PRE_CTS_TCL = $(flow_folder)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(flow_folder)/padding.tcl

export NUM_CORES ?= 2
export OR_SEED = 7
