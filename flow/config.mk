# ---------------------------------------------------------------------------
# config.mk -- ORFS settings for ctrl on sky130hd
# ---------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------

export DESIGN_NAME     = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM        = sky130hd
export VERILOG_FILES   = $(ROOT_DIR)/rtl/ctrl.sv
export SDC_FILE        = $(FLOW_DIR)/ctrl.sdc

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
# The kit's slowest and fastest views bracket the IP's 0 to 70 C range.

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------------------
# Floorplan and power
# ---------------------------------------------------------------------------
# The block's supply ports are named vdd and vss, so the grid connects the
# cells to those nets instead of the platform's VDD and VSS.

export DIE_AREA          = 0 0 60 60
export CORE_AREA         = 5.52 5.44 54.74 54.4
export PDN_TCL           = $(FLOW_DIR)/pdn.tcl
export PWR_NETS_VOLTAGES = vdd 1.8
export GND_NETS_VOLTAGES = vss 0.0
export TNS_END_PERCENT   = 100

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL          = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl

# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/report.tcl
export CTRL_CDL_FILE         = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl
