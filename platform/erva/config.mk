# ORFS platform of the Erva cells: point a design's PLATFORM_DIR here and set ERVA_ROOT to the repository.
# Every value is a default, so a design's own config.mk wins.
export PROCESS ?= ihp-sg13g2
export ERVA_ROOT ?= $(abspath $(PLATFORM_DIR)/../..)
export KIT_DIR ?= $(PDK_ROOT)/ihp-sg13g2
export ORFS_IHP ?= $(FLOW_HOME)/platforms/ihp-sg13g2

# technology from the kit, cells from Erva
export TECH_LEF ?= $(KIT_DIR)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
export SC_LEF ?= $(ERVA_ROOT)/lef/erva_site.lef
export ERVA_CELLS ?= INV_X1 NAND2_X1 BUF_X2 DFF_PG TAP_VNW FILL
export ADDITIONAL_LEFS += $(foreach cell,$(ERVA_CELLS),$(ERVA_ROOT)/lef/$(cell).lef)
export GDS_FILES ?= $(foreach cell,$(ERVA_CELLS),$(ERVA_ROOT)/build/gds/$(cell).gds)

# setup binds at the slow corner, so synthesis and repair work there
export ERVA_CORNER ?= slow_0p36V_m40C
export LIB_FILES ?= $(ERVA_ROOT)/lib/erva_$(ERVA_CORNER).lib

# synthesis; no tie cell is drawn yet, so constants can't be mapped
export DONT_USE_CELLS ?= TAP_VNW FILL
export TIEHI_CELL_AND_PORT ?= TIEHI Y
export TIELO_CELL_AND_PORT ?= TIELO Y
export SYNTH_INSBUF ?= 0
export MIN_BUF_CELL_AND_PORTS ?= BUF_X2 A Y
export ABC_DRIVER_CELL ?= INV_X1
export ABC_LOAD_IN_FF ?= 5.5
export SKIP_REPAIR_TIE_FANOUT ?= 1

# instances named here keep their cell through synthesis' buffer removal and every repair
export ERVA_KEEP_INSTANCES ?=
export PRE_FLOORPLAN_TCL ?= $(PLATFORM_DIR)/keep.tcl

# floorplan
export PLACE_SITE ?= ErvaCore
export MAKE_TRACKS ?= $(PLATFORM_DIR)/make_tracks.tcl
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export IO_PLACER_H ?= Metal3
export IO_PLACER_V ?= Metal2

# LSUP drives every output once it exists, so no low-supply buffer may follow it
export DONT_BUFFER_PORTS ?= 1

# placement and routing
export PLACE_DENSITY ?= 0.55
export FILL_CELLS ?= FILL
export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5
export FASTROUTE_TCL ?= $(ORFS_IHP)/fastroute.tcl
export RCX_RULES ?= $(ORFS_IHP)/rcx_patterns.rules

# GDS
export KLAYOUT_TECH_FILE ?= $(ORFS_IHP)/sg13g2.lyt
export KLAYOUT_LAYER_FILE ?= $(ORFS_IHP)/sg13g2.lyp
export GDS_LAYER_MAP ?= $(ORFS_IHP)/sg13g2.map

export PWR_NETS_VOLTAGES ?= VDD 0.4 VNW 0.4
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= Metal1
