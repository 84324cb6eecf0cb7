# March C- engine, stock flow

export DESIGN_NAME = march_bist
export DESIGN_NICKNAME = march_bist
export PLATFORM = ihp-sg13g2

MARCH_BIST_FLOW := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(MARCH_BIST_FLOW)../rtl/march_bist.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(MARCH_BIST_FLOW)constraint.sdc

# clock period from the inverter-chain bench
ifeq ($(strip $(MARCH_BIST_PERIOD_NS)),)
  $(error MARCH_BIST_PERIOD_NS is not set; run flow/bench.py, which measures it)
endif
export MARCH_BIST_PERIOD_NS
# The platform reads the ABC target from a number in the SDC, which holds none
# here, so it is given in picoseconds from the same period.
export ABC_CLOCK_PERIOD_IN_PS := $(shell awk 'BEGIN { printf "%.0f", $(MARCH_BIST_PERIOD_NS) * 1000 }')

export CORNERS = slow fast

# A core much under 120 um leaves no room for the TopMetal2 straps (PDN-0185).
export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140
export PLACE_DENSITY = 0.5

export HOLD_SLACK_MARGIN = 0.05
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The ports are driven and loaded inside the macro, so they get no buffers,
# which would add about 30 leaking cells to the standby current.
export DONT_BUFFER_PORTS = 1
