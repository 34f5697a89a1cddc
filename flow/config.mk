# DESIGN
export DESIGN_NAME     = synth_ctrl
export DESIGN_NICKNAME = synth_ctrl
export PLATFORM        = sky130hd

export RTL_DIR = $(abspath $(DESIGN_DIR)/../rtl)
export VERILOG_FILES = $(addprefix $(RTL_DIR)/,synchronizer.sv lock_detector.sv band_search.sv \
                         registers.sv sequencer.sv mash11.sv synth_ctrl.sv)
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# SYNTHESIS
export SYNTH_HDL_FRONTEND = slang

# The platform's adder map turns every sum into a chain of full-adder cells.
# Synthesis by module, without it, gave the best slack at the slow corner.
export ADDER_MAP_FILE :=
export SYNTH_ARGS = -noabc
export SYNTH_HIERARCHICAL = 1
export OPENROAD_HIERARCHICAL = 1

# ABC maps at the typical corner. The flow does not find a period in this
# SDC, so the target is set here.
export ABC_CLOCK_PERIOD_IN_PS = 3000

# CORNERS
SC_HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# RUN
export NUM_CORES = 1
export OR_SEED = 17
