# murline logic on ihp-sg13g2

# Locate the project from this file, so that the flow can run from $FLOW_HOME.
MURLINE_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
MURLINE_RTL := $(abspath $(MURLINE_FLOW)/../rtl)

export DESIGN_NAME = murline_logic
export DESIGN_NICKNAME = murline_logic
export PLATFORM = ihp-sg13g2

# sources
export VERILOG_FILES = $(sort $(wildcard $(MURLINE_RTL)/*.sv))
export VERILOG_INCLUDE_DIRS = $(MURLINE_RTL)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(MURLINE_FLOW)/constraint.sdc

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# Keep the pins off the east and west edges. The via stacks from the ring down to the
# followpins block Metal3 there, and pins on those edges shorted to VDD.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Repair timing at the slow and fast corners rather than the typical one alone, and
# repair hold with 0.1 ns to spare for the 5% derate that the bench times with.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# count unrouted nets
export POST_DETAIL_ROUTE_TCL = $(MURLINE_FLOW)/unrouted.tcl
