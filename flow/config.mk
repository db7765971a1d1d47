# MAYTAP control logic in the stock flow

export DESIGN_NAME = maytap_ctrl
export DESIGN_NICKNAME = maytap_ctrl
export PLATFORM = sky130hd

# the gate netlist that the whole-modulator benches simulate
export VERILOG_FILES = $(MAYTAP_ROOT)/rtl/maytap_ctrl.sv
export SYNTH_NETLIST_FILES = $(MAYTAP_ROOT)/build/syn/maytap_ctrl.v
export SDC_FILE = $(MAYTAP_ROOT)/flow/maytap_ctrl.sdc

# small die, 41 pins around it
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5 5 65 65
export PLACE_DENSITY = 0.5

# repair at both library corners
LIBRARY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBRARY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBRARY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
