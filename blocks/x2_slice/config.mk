export DESIGN_NAME = x2_slice
export DESIGN_NICKNAME = x2_slice
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(IBCELLS)/blocks/x2_slice/x2_slice.v
export SDC_FILE = $(IBCELLS)/blocks/x2_slice/x2_slice.sdc

# OUR CELLS
# The platform builds its library list from the kit's file and ADDITIONAL_TYP_LIBS and never reads
# ADDITIONAL_LIBS, so our Liberty goes in the typical and slow lists.
export ADDITIONAL_LEFS = $(IBCELLS)/lef/ib_sites.lef $(wildcard $(IBCELLS)/lef/ib_*_[0-9].lef)
export ADDITIONAL_GDS = $(wildcard $(IBCELLS)/build/gds/ib_*_[0-9].gds)
export ADDITIONAL_TYP_LIBS = $(IBCELLS)/lib/ibcells_typ_1p20V_27C.lib
export ADDITIONAL_SLOW_LIBS = $(IBCELLS)/lib/ibcells_slow_1p08V_125C.lib
export ADDITIONAL_SITES = ib_DoubleHeightSite

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.60

# The placement optimiser mishandles double-height cells (OpenROAD issues 9932 and 10677), so it stays off.
export ENABLE_DPO = 0

# POWER GRID
# The Makefile writes the platform's grid with its TopMetal straps closer together, to fit this core.
export PDN_TCL = $(WORK_HOME)/pdn.tcl
