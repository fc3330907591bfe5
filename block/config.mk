# marrow_block on sky130hd

MARROW := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = marrow_block
export PLATFORM    = sky130hd

export VERILOG_FILES = $(MARROW)/block/marrow_block.v
export SDC_FILE      = $(MARROW)/block/constraint.sdc

# committed views of the library, and the GDS that make cells draws
MARROW_CELLS := $(basename $(notdir $(wildcard $(MARROW)/lef/ma_*.lef)))
export ADDITIONAL_LEFS = $(MARROW_CELLS:%=$(MARROW)/lef/%.lef)
export ADDITIONAL_GDS  = $(MARROW_CELLS:%=$(MARROW)/build/gds/%.gds)
export ADDITIONAL_LIBS = $(MARROW)/lib/marrow__tt_025C_1v80.lib

# every locked corner; the kit's hd Liberty of each beside ours
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = tt_025C_1v80 ss_100C_1v60 ss_n40C_1v60
export TT_025C_1V80_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__tt_025C_1v80.lib $(MARROW)/lib/marrow__tt_025C_1v80.lib
export SS_100C_1V60_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib $(MARROW)/lib/marrow__ss_100C_1v60.lib
export SS_N40C_1V60_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib $(MARROW)/lib/marrow__ss_n40C_1v60.lib

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export OR_SEED = 1

# Timing repair at global route runs without footprint matching in this flow
# (MATCH_CELL_FOOTPRINT does not reach the grt stage), and it swapped two
# ma_spl_maj3_1 for sky130_fd_sc_hd__maj3_2. Keep the kit twins of the row
# cells out of the block, so that every row cell stays as instantiated.
export DONT_USE_CELLS = sky130_fd_sc_hd__mux2_* sky130_fd_sc_hd__maj3_* sky130_fd_sc_hd__xor3_*
