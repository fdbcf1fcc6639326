# bus8 on ihp-sg13g2 with the otadi cells
# otadi block sets OTADI_ROOT, OTADI_BUILD and VERILOG_FILES.
export DESIGN_NAME = bus8
export DESIGN_NICKNAME = bus8
export PLATFORM = ihp-sg13g2

export OTADI_FLOW = $(OTADI_ROOT)/flow/bus8
export SDC_FILE = $(OTADI_FLOW)/constraint.sdc

# otadi views: LEF and GDS of one build, Liberty as committed
export ADDITIONAL_LEFS = $(OTADI_BUILD)/lef/otadi.lef
export ADDITIONAL_TYP_LIBS = $(OTADI_ROOT)/lib/otadi_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(OTADI_ROOT)/lib/otadi_slow_1p08V_125C.lib
export ADDITIONAL_GDS = $(wildcard $(OTADI_BUILD)/gds/*.gds)
export OTADI_CELLS = adamp_x1 adamp_x2 adamp_x4 adamp_x8 ao21_x1 split_x1 vatap
export DONT_USE_CELLS += $(OTADI_CELLS)

# The library replaces buffering on its nets and ports.
export DONT_BUFFER_PORTS = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Floorplan: 135 sites by 14 rows
export DIE_AREA = 0 0 74.40 68.04
export CORE_AREA = 4.80 7.56 69.60 60.48
export PDN_TCL = $(OTADI_FLOW)/pdn.tcl
export PRE_FLOORPLAN_TCL = $(OTADI_FLOW)/keep.tcl
export POST_FLOORPLAN_TCL = $(OTADI_FLOW)/floorplan.tcl
export POST_PDN_TCL = $(OTADI_FLOW)/power_clock.tcl

# Bands of rows, counted from the bottom, and the strap columns in sites from the core's left edge
export OTADI_VA_ROWS = 0 1
export OTADI_VP_ROWS = 2 3 4 5
export OTADI_VA_COLUMN = 57
export OTADI_VP_COLUMN = 64

export PLACE_DENSITY = 0.80
export GPL_TIMING_DRIVEN = 0
export OR_SEED = 1
