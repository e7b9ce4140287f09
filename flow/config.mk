# Stock OpenROAD flow of bohrix_logic on sky130hd

BOHRIX_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BOHRIX_RTL  := $(abspath $(BOHRIX_FLOW)/../rtl)
BOHRIX_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = bohrix_logic
export DESIGN_NICKNAME = bohrix_logic
export PLATFORM        = sky130hd

export VERILOG_FILES = $(BOHRIX_RTL)/bohrix_logic.sv $(BOHRIX_RTL)/bohrix_sync.sv \
                       $(BOHRIX_RTL)/bohrix_weigh.sv $(BOHRIX_RTL)/bohrix_table.sv
export SDC_FILE      = $(BOHRIX_FLOW)/bohrix_logic.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS    = -noabc

# the radix table is a 128-word case statement, which yosys reads as a 14,720-bit ROM and maps
# to gates; the stock 4,096-bit ceiling is meant for RAMs
export SYNTH_MEMORY_MAX_BITS = 16384

# slow and fast corners of the sign-off kit
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(BOHRIX_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(BOHRIX_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The table's gates crowd met1 with pins. With padding and less met1 in global routing, the
# detailed router's first pass left 1,600 violations instead of 3,400, and the whole run took
# 15 CPU-minutes instead of 27.
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.6
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export FASTROUTE_TCL    = $(BOHRIX_FLOW)/fastroute.tcl

export NUM_CORES = 2
