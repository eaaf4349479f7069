export DESIGN_NAME = cel_logic
export DESIGN_NICKNAME = celtileclock
export PLATFORM = asap7

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/cel_common_pkg.sv \
  $(filter-out $(PROJECT_ROOT)/rtl/cel_common_pkg.sv,$(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv)))
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow Liberty for synthesis, both corners for the later steps
export CORNER = WC

# the low-threshold cells, as the kit buffers between the logic and the analog blocks
export ASAP7_USE_VT = LVT

# Without the kit's full-adder cells ABC keeps the prefix adders' carry trees.
export ADDER_MAP_FILE =
