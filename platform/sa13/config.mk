# sa13 platform for OpenROAD (ORFS style, our own flow).  Included by mk/block.mk.
# Paths are exported so flow/*.tcl and sa13/block.py read them from the environment.
export PDK_ROOT ?= /opt/pdk
export PLATFORM_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export KIT_TECH_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.tech
# the kit's tech LEF, read in place (never copied)
export TECH_LEF = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
# the power grid's rail vias (pdn.tcl), read after the tech LEF by every step and by the GDS merge
export RAIL_VIA_LEF = $(SA13_ROOT)/platform/sa13/rail_vias.lef
# our cell LEF with its SITE and our cell GDS, both generated from the layout by `make`
export SC_LEF ?= $(SA13_ROOT)/build/lef/sa13rings.lef
export SC_GDS ?= $(SA13_ROOT)/build/sa13rings.gds
export SC_CDL ?= $(SA13_ROOT)/cdl/sa13rings.cdl
# the characterised Liberty (committed in lib/; SA13_LIB=DIR points the blocks at another folder,
# as it points the Liberty checks: sa13/liberty.py)
SA13_LIB ?= $(SA13_ROOT)/lib
export TYP_LIB ?= $(SA13_LIB)/sa13rings_typ_1p20V_25C.lib
export SLOW_LIB ?= $(SA13_LIB)/sa13rings_slow_1p08V_125C.lib
export FAST_LIB ?= $(SA13_LIB)/sa13rings_fast_1p32V_m40C.lib

export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export TAP_CELL_NAME = sa13_tap
export ENDCAP_CELL_NAME = sa13_tap
# the row template: site, tracks, rail width, tap pitch (read by flow/floorplan.tcl and the
# platform's make_tracks.tcl, pdn.tcl, tapcell.tcl through template.tcl)
export TEMPLATE_JSON = $(SA13_ROOT)/template/sa13_template.json
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export SET_RC_TCL = $(PLATFORM_DIR)/setRC.tcl
export KLAYOUT_TECH = $(PLATFORM_DIR)/sa13.lyt
# decaps first, then fillers, widest first
export FILL_CELLS = sa13_decap_x8 sa13_decap_x4 sa13_fill_x4 sa13_fill_x2 sa13_fill_x1
export TIEHI_CELL_AND_PORT = sa13_tiehi HI
export TIELO_CELL_AND_PORT = sa13_tielo LO
export MIN_BUF_CELL_AND_PORTS = sa13_buf_x2 A X
export IO_PLACER_H = Metal3
export IO_PLACER_V = Metal2
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5

# floorplan and PDN defaults shared by the blocks (a block's config.mk may override)
export CORE_ASPECT_RATIO ?= 1.0
# core margins in whole rows (bottom, top) and sites (left, right), so nothing snaps:
# flow/floorplan.tcl multiplies them by the template's row height and site width
export CORE_MARGIN_ROWS ?= 1
export CORE_MARGIN_SITES ?= 5
# power straps (platform/sa13/pdn.tcl): Metal4/Metal5 pitch in rows (6 rows = 20.16 um), width
# and spacing the platform's choice
export PDN_M4_PITCH_ROWS ?= 6
export PDN_M5_PITCH_ROWS ?= 6
export PDN_STRAP_WIDTH ?= 1.20
export PDN_STRAP_SPACING ?= 1.20
export THREADS ?= 2
