export DESIGN_NAME = penflash_logic
export DESIGN_NICKNAME = penflash_logic
export PLATFORM = sky130hd

export PENFLASH_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
export VERILOG_FILES = $(PENFLASH_ROOT)/rtl/penflash_logic.sv
export SDC_FILE = $(PENFLASH_ROOT)/flow/penflash_logic.sdc

# CORNERS
# Each Liberty file is the kit's nearest one that bounds the channel's range (1.71 to 1.89 V,
# -40 to 85 C) from its own side: the slow one at or below 1.71 V, the fast one at or above
# 1.89 V. Both are the -40 C files, because the kit's other temperature, 100 C, lies outside the
# range.
KIT_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND REPAIR
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Hold is repaired to 50 ps rather than zero, as a margin over the difference between the
# placement estimates that repair works from and the routed extraction.
export HOLD_SLACK_MARGIN = 0.05

export NUM_CORES = 2
