# ------------------------------------------------------------------------------
# config.mk   stock OpenROAD flow settings for cicada8_port on sky130hd
# ------------------------------------------------------------------------------
# benches/flow.py runs the stock flow with this file from the project's root,
# writing under build/. The flow's own `make lvs` fails as installed, so it is
# not run.

CICADA8 := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME     = cicada8_port
export DESIGN_NICKNAME = cicada8_port
export PLATFORM        = sky130hd

# ------------------------------------------------------------------------------
# Sources and constraints
# ------------------------------------------------------------------------------
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(addprefix $(CICADA8)/logic/, sync2.sv reset_sync.sv step_enable.sv step_bank.sv \
                              step_slice.sv \
                              freq_count.sv fll.sv bbpi.sv dac_encode.sv cal_seq.sv \
                              regs.sv prbs7.sv tx_data.sv cicada8_port.sv)

# SDC_FILE is unset by the time the clock tree is built, so the post-tree
# script finds the constraints under a name of its own.
export SDC_FILE     = $(CICADA8)/flow/cicada8_port.sdc
export CICADA8_SDC  = $(SDC_FILE)

# The stock flow reads ABC's target from a literal -period, and the SDC's
# period is a variable, so the target is read from the slow corner's period
# here. ABC maps at the typical Liberty, about 2.5 times faster than the slow
# one, so its target is 0.4 of the period.
export ABC_CLOCK_PERIOD_IN_PS := $(shell awk '/^set ring_period_slow/ {print $$3 * 400}' $(SDC_FILE))

# Yosys maps additions to the platform's full-adder cells as ripple chains by
# default, and ABC maps at the typical Liberty, where a majority, full-adder,
# wide OR or four-way mux cell costs little more than a NAND. At the slow
# corner's 1.60 V each takes 0.7 to 1.7 ns against 0.2 to 0.4 ns for a NAND
# or an AOI gate, so they are kept out and sums map to prefix adders.
export ADDER_MAP_FILE :=
export DONT_USE_CELLS += $(foreach cell, maj3 fa ha xor3 xnor3 mux4 or3 or3b or4 or4b or4bb \
                           a2111o, $(addprefix sky130_fd_sc_hd__$(cell)_, 1 2 4)) \
                         $(addprefix sky130_fd_sc_hd__a2111oi_, 0 1 2 4) \
                         sky130_fd_sc_hd__fah_1 sky130_fd_sc_hd__fahcin_1 \
                         sky130_fd_sc_hd__fahcon_1

# The repair also took the kit's clock delay buffers (clkdlybuf4s, about
# 1.1 ns each at the slow corner) for the fanout trees of the resets and
# enables, five deep on the slow reset. Hold repair keeps the dlygate cells.
export DONT_USE_CELLS += $(foreach cell, clkdlybuf4s15 clkdlybuf4s18 clkdlybuf4s25 clkdlybuf4s50, \
                           $(addprefix sky130_fd_sc_hd__$(cell)_, 1 2))

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The kit's slow Liberty (ss, 100 C, 1.60 V) stands for the sign-off corner
# ss_125C_1v71 and the fast one (ff, -40 C, 1.95 V) for ff_n40C_1v89. Both
# lie beyond their corner in supply, which the 5 % derate of the SDC adds to.
LIBERTY        = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan and repair
# ------------------------------------------------------------------------------
# A sparse core keeps global routing free of congestion, so placement needs
# no routability loop; at 35 % the sequencer's nets grew repeater chains of
# up to 2.9 ns, so the core is denser and placement is timing driven. Hold
# is repaired once, on the placed tree, with margin for what routing adds
# to the shortest paths (up to 0.06 ns in a run with 0.05).
export CORE_UTILIZATION       = 45
export PLACE_DENSITY          = 0.55
export GPL_ROUTABILITY_DRIVEN = 0
export GPL_TIMING_DRIVEN      = 1
export HOLD_SLACK_MARGIN      = 0.08

# Repair starts at placement: before it the reset and enable nets are not
# yet buffered, and sizing alone spends minutes on them at the floorplan.
# After the tree it runs without its last pass, to 0.1 ns of margin, and
# again on global-route parasitics, because routed detours put up to 0.6 ns
# on paths that met on placement parasitics.
export REMOVE_ABC_BUFFERS      = 1
export SKIP_LAST_GASP          = 1
export SETUP_SLACK_MARGIN      = 0.1
export SKIP_INCREMENTAL_REPAIR = 0

# The platform limits resizing to cells of one footprint (and sets it after
# this file, hence the override), which left flops
# of drive 1 on enables of 28 loads; repair may change the footprint.
override export MATCH_CELL_FOOTPRINT = 0

# The stock repair after the tree would time the ports on ideal clocks; the
# post-tree script reads the constraints again with the tree built first.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(CICADA8)/flow/post_cts.tcl

# OpenROAD's worker threads wait for work by spinning, which counts as CPU
# time; they sleep instead.
export OMP_WAIT_POLICY = PASSIVE

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
# The router's pin access took most of the flow's time, about 1.7 CPU-s for
# each distinct cell and orientation with three access points a pin. Both
# routers now ask for one point a pin (the global router through the
# pre-route script). The detailed router finds its own, because diodes that
# the antenna repair adds after the global router's pin access have none,
# and a second detailed routing without them stopped on an assertion. The
# pre-route script also gives the antenna repair its margin. The stage
# reports are not read, so they are not made.
export PRE_GLOBAL_ROUTE_TCL = $(CICADA8)/flow/pre_global_route.tcl
export FASTROUTE_TCL        = $(CICADA8)/flow/fastroute.tcl
# Ten congestion iterations left one overflow on met2 after a small logic
# change (failure note 11.24); fifty end with none.
export GLOBAL_ROUTE_ARGS    = -congestion_iterations 50 -congestion_report_iter_step 5 -verbose
export DETAILED_ROUTE_ARGS  = -min_access_points 1 -drc_report_iter_step 5 -verbose 1
export SKIP_REPORT_METRICS  = 1
