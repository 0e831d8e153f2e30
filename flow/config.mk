export PLATFORM    = sky130hd
export DESIGN_NAME = rovcco_dig

ROVCCO_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

# SOURCES
export VERILOG_FILES = $(ROVCCO_ROOT)/rtl/rovcco_gray_counter.sv $(ROVCCO_ROOT)/rtl/rovcco_dig.sv
export SDC_FILE      = $(ROVCCO_ROOT)/flow/rovcco_dig.sdc

# Yosys's own reader stops at the loop inside gray2bin, so the SystemVerilog goes through slang.
export SYNTH_HDL_FRONTEND = slang

# SYNTH_ARGS keeps its empty default. With -noabc the block came out at 5066 cells (38900 um^2) against
# 2878 (26200 um^2) without, and the larger netlist cost more in routing than ABC costs in synthesis.

# CORNERS
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# 0.2 ns of hold margin leaves the RST_N removal paths positive after the 5 % derate (0.067 ns at fast with 0.1)
export HOLD_SLACK_MARGIN = 0.2

# FLOORPLAN
export CORE_UTILIZATION = 35
