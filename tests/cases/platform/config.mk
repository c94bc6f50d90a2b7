# a design on the Erva platform with a placement density of its own
export PLATFORM = erva
export PLATFORM_DIR = $(ERVA_ROOT)/platform/erva
export DESIGN_NAME = density_case
export VERILOG_FILES = $(ERVA_ROOT)/block/wake4/wake4.v
export SDC_FILE = $(ERVA_ROOT)/block/wake4/wake4.sdc
export PLACE_DENSITY = 0.37
