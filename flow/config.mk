# Stock flow configuration of the test decoder, read with PROJECT_ROOT set by scripts/flow_decoder.sh
export DESIGN_NAME = test_decoder
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/test_decoder.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/test_decoder.sdc
export SYNTH_HDL_FRONTEND = slang

# The power grid's TopMetal1 straps stop pdngen (PDN-0185) on a core much under 54 um.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80

# Timing corners from the kit's own Liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# The platform's list adds decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
