# afe_ctrl on ihp-sg13g2
export DESIGN_NAME = afe_ctrl
export DESIGN_NICKNAME = afe_ctrl
export PLATFORM = ihp-sg13g2

ESTUARY := $(realpath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
BLOCK := $(ESTUARY)/block/afe_ctrl

export VERILOG_FILES = $(BLOCK)/afe_ctrl.v
export SDC_FILE = $(BLOCK)/constraint.sdc

# the library's cells, the site first
export ADDITIONAL_SITES = CoreSiteDouble
export ADDITIONAL_LEFS = $(ESTUARY)/lef/estuary_site.lef \
  $(ESTUARY)/lef/LSUP_X1.lef $(ESTUARY)/lef/LSDN_X1.lef $(ESTUARY)/lef/LSUP_ISO0_X1.lef $(ESTUARY)/lef/ISO_AND_X1.lef \
  $(ESTUARY)/lef/LSDN_CC_X1.lef
export ADDITIONAL_GDS = $(ESTUARY)/build/gds/LSUP_X1.gds $(ESTUARY)/build/gds/LSDN_X1.gds \
  $(ESTUARY)/build/gds/LSUP_ISO0_X1.gds $(ESTUARY)/build/gds/ISO_AND_X1.gds \
  $(ESTUARY)/build/gds/LSDN_CC_X1.gds
export ADDITIONAL_LIBS = $(ESTUARY)/lib/estuary_typ_1p20V_3p30V_25C.lib
export LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib $(ADDITIONAL_LIBS)
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
  $(ESTUARY)/lib/estuary_slow_1p08V_3p00V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
  $(ESTUARY)/lib/estuary_fast_1p32V_3p60V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# synthesis and repair never insert a 3.3 V cell, and no buffer lands on a 3.3 V port
export DONT_USE_CELLS += LSUP_X1 LSDN_X1 LSUP_ISO0_X1 ISO_AND_X1 LSDN_CC_X1
export DONT_BUFFER_PORTS = 1

# floorplan
export DIE_AREA = 0 0 150 150
export CORE_AREA = 30.24 30.24 119.52 119.52
export POST_FLOORPLAN_TCL = $(BLOCK)/floorplan.tcl
export PDN_TCL = $(BLOCK)/pdn.tcl
export MAKE_TRACKS = $(BLOCK)/make_tracks.tcl
export FASTROUTE_TCL = $(BLOCK)/fastroute.tcl
export PLACE_DENSITY = 0.40
