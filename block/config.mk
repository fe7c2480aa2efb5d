export DESIGN_NAME = yokeqa_block
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(BLOCK_ROOT)/build/block/platform

export VERILOG_FILES = $(BLOCK_ROOT)/block/yokeqa_block.v
export SDC_FILE = $(BLOCK_ROOT)/block/constraint.sdc

# the core's corner lies on a Metal2 track and on a whole row from the die's, so that the
# template's tracks line up with every row; 20 rows of 5.04 um
export DIE_AREA = 0 0 136.32 141.12
export CORE_AREA = 17.76 20.16 118.56 120.96

export PLACE_DENSITY = 0.6
export OR_SEED = 1
export SKIP_LAST_GASP = 1
