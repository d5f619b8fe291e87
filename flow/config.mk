# ============================================================================
# config.mk   ORFS configuration of the logic on sky130hd
# ============================================================================

export DESIGN_NAME     = enkfab_logic
export DESIGN_NICKNAME = enkfab_logic
export PLATFORM        = sky130hd

ENKFAB_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES      = $(filter-out %/enkfab_cosim.sv,$(wildcard $(ENKFAB_ROOT)/rtl/*.sv))
export SDC_FILE           = $(ENKFAB_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# Corners
# The kit has no 125 C 1.71 V library, so ss_100C_1v60 stands in for the
# slow corner and ff_n40C_1v95 for the fast one.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and repair
export CORE_UTILIZATION  = 40
# The grid's met4 stripe at the core's right edge drops met3 via pads within
# 0.12 um of the met3 pins at the die's edge with the default 1 um margin.
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.60
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100
export OR_SEED           = 42
