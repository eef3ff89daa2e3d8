CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(abspath $(CONFIG_DIR)/../..)
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = div8
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/div8.sv
export SDC_FILE = $(CONFIG_DIR)/div8.sdc

# the platform holds a tt view only, so both corners read the kit's own liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ORFS would parse this from the SDC's -period, which is a variable there
export ABC_CLOCK_PERIOD_IN_PS = 1500

# A core of 30 um square leaves pdngen no room for a met5 strap (PDN-0185), so the core is 40 um.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45

export HOLD_SLACK_MARGIN = 0.05
