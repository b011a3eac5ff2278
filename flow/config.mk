export DESIGN_NAME = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CTRL_ROOT)/rtl/ctrl.sv
export SDC_FILE = $(CTRL_ROOT)/flow/ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN
# The platform grid needs a core of about 55 um for its TopMetal1 straps.
export DIE_AREA = 0 0 120 120
export CORE_AREA = 30 30 90 90
export PLACE_DENSITY = 0.6

# ROUTE
# the kit's fill cells without its decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 7

# LEAKAGE
# Ports are left unbuffered: every cell leaks while EN is low, and the 18 port buffers raised the macro's off
# current at fast_hot from 189 nA to 428 nA. Timing-driven placement is off because it removes the buffer that
# synthesis puts between EN and ENA, which would leave ENA a bare wire to the EN pin.
export DONT_BUFFER_PORTS = 1
# Only the smallest drive of each cell: timing has slack to spare, while with EN low the off current at fast_hot
# is mostly leakage, and a larger drive leaks in proportion (302 nA with the inv_8 and nor3_2 cells that the flow
# picked at code +15, against a limit of 300 nA).
export DONT_USE_CELLS = sg13g2_*_2 sg13g2_*_4 sg13g2_*_8 sg13g2_*_16
export GPL_TIMING_DRIVEN = 0
