export DESIGN_NAME = zander_sar
export DESIGN_NICKNAME = zander_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/zander_sar.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The macro runs from 1.62 to 1.98 V and -20 to 85 C. Slow is ss at 1.60 V and -40 C, below the
# supply and temperature range and the slower of the two ss files at 1.60 V for this netlist.
# Fast is ff at 1.95 V and -40 C: the library stops 30 mV short of 1.98 V, which the early side
# of the 5 % derate covers, and cold is the fast side at that supply.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
