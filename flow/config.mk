SUNDEW_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
SUNDEW_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sundew_cal
export DESIGN_NICKNAME = sundew_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(SUNDEW_FLOW)/../rtl/sundew_cal.sv
export SDC_FILE = $(SUNDEW_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast Liberty, both repaired
# At 1.60 V the kit's ss cells are slower at -40 C than at 100 C, so the slow corner is the cold
# one. The kit has no library at 1.98 V, and the fast corner is its fastest (1.95 V, -40 C).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SUNDEW_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SUNDEW_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# worst slack of each corner alone
export POST_FINAL_REPORT_TCL = $(SUNDEW_FLOW)/corner_report.tcl
