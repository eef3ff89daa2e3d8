CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(abspath $(CONFIG_DIR)/../..)
KIT_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

export DESIGN_NAME = div8
export PLATFORM = sky130hd

# The flow starts from the project's own mapping (scripts/div8.tcl), which sets the dfrtp_2 on fb.
export VERILOG_FILES = $(PROJECT_DIR)/rtl/div8.sv
export SYNTH_NETLIST_FILES = $(PROJECT_DIR)/build/div8_synth.v
export SDC_FILE = $(CONFIG_DIR)/div8.sdc

# the platform's copy of the cells differs from the kit's in five of them
override export GDS_FILES = $(KIT_DIR)/gds/sky130_fd_sc_hd.gds

# the platform holds a tt view only, so both corners read the kit's own liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_DIR)/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_DIR)/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# A core of 30 um square leaves pdngen no room for a met5 strap (PDN-0185), so the core is 40 um.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45

export PDN_TCL = $(CONFIG_DIR)/pdn.tcl
export IO_CONSTRAINTS = $(CONFIG_DIR)/io.tcl
export PWR_NETS_VOLTAGES = vdd 1.8
export GND_NETS_VOLTAGES = vss 0.0

# Only the inputs get port buffers. On fb the flow's own choice was a clkdlybuf4s15_1, weaker than the dfrtp_2.
export BUFFER_PORTS_ARGS = -inputs -buffer_cell sky130_fd_sc_hd__buf_2

export HOLD_SLACK_MARGIN = 0.05
