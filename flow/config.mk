# DESIGN
export DESIGN_NAME = trim_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/trim_ctrl.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# slang is the full SystemVerilog front end; Yosys's own reader takes a subset of the language
export SYNTH_HDL_FRONTEND = slang

# Both windows must last 8 us, which is 16 cycles of the 2 MHz clock that the SDC sets.
export VERILOG_TOP_PARAMS = PRESET_CYCLES 16 DECISION_CYCLES 16

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65
# The grid's met4 strap can land on the core's edge, and its met3 via pads then crowd the
# met3 pins at the die's edge. A 5 um ring keeps the pins clear of them.
export CORE_MARGIN = 5

# CORNERS
# The core rail reaches 1.5 V, so the slow corner is the 1.40 V ss Liberty below it, at -40 C,
# which is slower than 100 C at this voltage. The fast corner is the rail's 1.95 V top, cold.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# REPAIR
# Hold is repaired past zero because the flow's estimate of the wires is not the final
# extraction, and the synchronisers' flop-to-flop paths are the shortest in the design.
export HOLD_SLACK_MARGIN = 0.1

# RESOURCES
export NUM_CORES = 2
