export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

GEMTAP_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export WORK_HOME = $(GEMTAP_ROOT)/build/flow
export NUM_CORES = 2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(GEMTAP_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(GEMTAP_ROOT)/flow/constraint.sdc

# TIMING CORNERS
# At 1.6 V the kit's cold slow view is slower than its hot one, as at ss_cold.
# The fast view is the cold one at 1.95 V, the nearest to ff_cold's 1.98 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired after the clock tree on estimated wires, so it is taken
# 0.1 ns past zero to last through routing.
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Pins at the default two tracks left a met3 spacing fault at the die edge
# that the router could not clear.
export PLACE_PINS_ARGS = -min_distance 4 -min_distance_in_tracks
