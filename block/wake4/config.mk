export ERVA_ROOT := $(or $(ERVA_ROOT),$(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..))
export PLATFORM = erva
export PLATFORM_DIR = $(ERVA_ROOT)/platform/erva
export DESIGN_NAME = wake4
export DESIGN_NICKNAME = wake4
export VERILOG_FILES = $(ERVA_ROOT)/block/wake4/wake4.v
export SDC_FILE = $(ERVA_ROOT)/block/wake4/wake4.sdc

# die and core on the site and track grid: x a multiple of 0.48, y of 4.20
export DIE_AREA = 0 0 38.4 33.6
export CORE_AREA = 4.8 4.2 33.6 29.4
export PLACE_DENSITY = 0.45
export TNS_END_PERCENT = 100

export ERVA_KEEP_INSTANCES = u_wake
