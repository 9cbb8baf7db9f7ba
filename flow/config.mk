export DESIGN_NAME = kelf_trim
export DESIGN_NICKNAME = kelf_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(KELF_ROOT)/rtl/kelf_trim.sv
export SDC_FILE = $(KELF_ROOT)/flow/kelf_trim.sdc

# slow and fast Liberty, which bracket 1.62 V to 1.98 V and 0 C to 85 C
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.15

export POST_FINAL_REPORT_TCL = $(KELF_ROOT)/flow/corner_slack.tcl
