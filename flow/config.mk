export DESIGN_NAME = lingm_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/lingm_seq.sv
export SDC_FILE = $(DESIGN_DIR)/lingm_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
# The stock power grid needs about 150 um square; a utilisation target alone stops pdngen.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 17.5 17.5 132.5 132.5

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# The library's fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
# Filler cells only, because decap cells break rule M1.b on this kit.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# PINS
# On the left and right edges the pins sit beside the ring's via stacks from the Metal1
# rails, where the router spent most of its iterations on one spacing violation.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*
