SHODAC := $(abspath $(dir $(DESIGN_CONFIG))..)
CELL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(SHODAC)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SHODAC)/flow/sequencer.sdc

# every product stays in the checkout
export WORK_HOME = $(SHODAC)/build/flow

# ss at -40 C and 1.60 V sits just below the slow corner's 1.62 V. No fast view has the fast
# corner's 1.98 V, and at 1.95 V the flops are quicker at -40 C than at 100 C, so the -40 C view
# is the harder one for hold
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5
