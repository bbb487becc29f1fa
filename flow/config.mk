# Erdo sequencer on sky130hd through the stock OpenROAD flow (run by flow/flow.sh)

ERDO_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ERDO_ROOT := $(patsubst %/,%,$(dir $(ERDO_FLOW)))
ERDO_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = erdo_seq
export DESIGN_NICKNAME = erdo_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(ERDO_ROOT)/rtl/erdo_seq.sv
export SDC_FILE = $(ERDO_FLOW)/erdo_seq.sdc

# corners
# The flow repairs timing at every corner listed here. Slow is the kit's ss at
# 1.60 V and 100 C, fast its ff at 1.95 V and -40 C, both outside the macro's
# 1.62 to 1.98 V and 0 to 70 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(ERDO_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(ERDO_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# synthesis
export SYNTH_ARGS = -noabc
export ABC_AREA = 1

# floorplan
# The die is kept above two pitches of the kit's met4 and met5 power straps.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.40
export PLACE_DENSITY = 0.40

# repair and run
export HOLD_SLACK_MARGIN = 0.10
export OR_SEED = 1
export NUM_CORES = 2

# no clock tree (flow/pre_cts.tcl)
export PRE_CTS_TCL = $(ERDO_FLOW)/pre_cts.tcl
