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

# SYNTHESIS
# Synthesis maps from the typical library, where the cells below look about as quick as the rest.
# At the slow corner they take 0.5 to 1.9 ns (at 0.15 ns input slew and 6 fF), against 0.2 to
# 0.5 ns for nand2 to nand4, nor2, a21oi, o21ai and xor2, and they set the ones count's path when
# they are allowed. They are the adders, the three-input XOR and majority cells, the OR gates and
# the and-or cells with an OR output stage, the multiplexers and the tallest stacked gates other
# than the NANDs. The flops with an asynchronous set are kept out too, so that the set bits of
# the cleared words are held inverted in reset flops (dfstp takes 1.3 ns from the clock at the
# slow corner, dfrtp 0.8 ns). The platform appends its own list of cells to this one.
export ADDER_MAP_FILE =
export DONT_USE_CELLS = sky130_fd_sc_hd__fa_* sky130_fd_sc_hd__ha_* sky130_fd_sc_hd__fah_* \
    sky130_fd_sc_hd__fahcin_* sky130_fd_sc_hd__fahcon_* sky130_fd_sc_hd__maj3_* \
    sky130_fd_sc_hd__xor3_* sky130_fd_sc_hd__xnor3_* sky130_fd_sc_hd__or2_* sky130_fd_sc_hd__or2b_* \
    sky130_fd_sc_hd__or3_* sky130_fd_sc_hd__or3b_* sky130_fd_sc_hd__or4_* sky130_fd_sc_hd__or4b_* \
    sky130_fd_sc_hd__or4bb_* sky130_fd_sc_hd__a211o_* sky130_fd_sc_hd__a221o_* \
    sky130_fd_sc_hd__o211a_* sky130_fd_sc_hd__o221a_* sky130_fd_sc_hd__o31a_* sky130_fd_sc_hd__o32a_* \
    sky130_fd_sc_hd__o2bb2a_* sky130_fd_sc_hd__a2bb2o_* sky130_fd_sc_hd__mux2_* \
    sky130_fd_sc_hd__mux2i_* sky130_fd_sc_hd__mux4_* sky130_fd_sc_hd__nor4_* \
    sky130_fd_sc_hd__nor4b_* sky130_fd_sc_hd__nor4bb_* sky130_fd_sc_hd__and4_* \
    sky130_fd_sc_hd__and4b_* sky130_fd_sc_hd__and4bb_* sky130_fd_sc_hd__a2111o_* \
    sky130_fd_sc_hd__a2111oi_* sky130_fd_sc_hd__o2111a_* sky130_fd_sc_hd__o2111ai_* \
    sky130_fd_sc_hd__a311o_* sky130_fd_sc_hd__a311oi_* sky130_fd_sc_hd__o311a_* \
    sky130_fd_sc_hd__o311ai_* sky130_fd_sc_hd__a41o_* sky130_fd_sc_hd__a41oi_* \
    sky130_fd_sc_hd__o41a_* sky130_fd_sc_hd__o41ai_* sky130_fd_sc_hd__a222oi_* \
    sky130_fd_sc_hd__dfstp_* sky130_fd_sc_hd__dfsbp_* sky130_fd_sc_hd__dfbbp_* sky130_fd_sc_hd__dfbbn_*

# PORTS
# The flow's own choice of port buffer was the delay buffer clkdlybuf4s15_1, which took 0.56 ns
# on the way to VALID at the slow corner, so a plain buffer is named instead.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# FLOORPLAN AND REPAIR
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Hold is repaired to 50 ps rather than zero, and setup to 0.3 ns, as margins over the
# difference between the placement estimates that repair works from and the routed extraction.
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.3

export NUM_CORES = 2
