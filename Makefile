# ------------------------------------------------------------------------------
# Makefile   cicada8 benches, tests and sign-off
# ------------------------------------------------------------------------------
SHELL       := /bin/bash
.SHELLFLAGS := -eo pipefail -c
CONFIG      := signoff/cicada8.toml
RING        := signoff/ring_vco.toml
CORNER      ?= tt_25C_1v80
CROSSED     := sweeps/crossed.toml
CROSSED_CORNERS := sf_25C_1v80 fs_25C_1v80 ss_n40C_1v71 ff_125C_1v71
CROSSED_BENCHES := driver_rl dcdl bbpd dll_sign retimer ring_dac ring_trim model
JOBS        ?= $(shell nproc)

.PHONY: lane bench test pytest signoff pending plots budget coverage crossed clean layout layout-plot \
        flow mismatch-groups trim-regression phase-sweep

# lane at one corner
lane:
	signoff sim $(CONFIG) lane --corner $(CORNER)

# one bench at one corner: make bench BENCH=dcdl CORNER=ss_125C_1v71
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# tests, sign-off and the open items
test: pytest layout signoff pending

pytest:
	python3 -m pytest -q tests

# both configurations run, then the target fails if either did
signoff:
	mkdir -p build
	status=0; \
	signoff run $(RING) 2>&1 | tee build/signoff_ring_vco.log || status=1; \
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log || status=1; \
	exit $$status

# the ring VCO drawn in Magic from the kit's device generators
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/ring_vco.gds

build/layout/ring_vco.gds: layout/ring_vco.tcl layout/merge_fingers.py
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ring_vco.tcl \
	    > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	test -s $@
	python3 layout/merge_fingers.py build/layout/ring_vco_ext.spice build/layout/ring_vco.spice ring_vco

# layout plot of the built GDS
layout-plot: build/layout/ring_vco.gds
	python3 layout/plot_layout.py build/layout/ring_vco.gds doc/ring_vco_layout.png

# the stock OpenROAD flow of the port logic and its routed figures, under
# build/flow (the flow's own make lvs fails as installed and is not run)
flow:
	python3 benches/flow.py

# the logic's calibration on every calibration seed model of the regression set
trim-regression:
	python3 model/trim_regression.py

# the logic's calibration on every seed model of the regression set, and on
# the slow-corner seed moved to lock at code 581, from 32 reference phases
phase-sweep:
	python3 model/phase_sweep.py --shift-to 581 --workers $(JOBS)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# channel plot, from the corner header that sign-off writes
plots:
	signoff sim $(CONFIG) channel --corner tt_25C_1v80
	mkdir -p build/headers
	cp build/signoff/cicada8.sim.channel/spec/channel/tt_25C_1v80/header.spice \
	   build/headers/tt_25C_1v80.spice
	python3 channel/plot_channel.py

# budget against the last sign-off run: width and height at the slow corner,
# energy at the typical corner
RUN     := build/signoff/cicada8/spec
FIGURES := grep -hE '^[a-z0-9_]+ = [-+0-9.eE]+$$'
budget:
	mkdir -p build/budget
	$(FIGURES) $(RUN)/lane/ss_125C_1v71/command.log > build/budget/ss.txt
	$(FIGURES) $(RUN)/driver_rl/ss_125C_1v71/command.log \
	    | sed -n 's/^rs_max_ohm =/rs_ohm =/p' >> build/budget/ss.txt
	$(FIGURES) $(RUN)/lane/tt_25C_1v80/command.log | grep '^power_' > build/budget/tt.txt
	python3 model/budget.py --values build/budget/ss.txt vdrv=0.2375 | sed -n '1,/^3 /p' | head -n -1
	python3 model/budget.py --values build/budget/tt.txt | sed -n '/^3 /,$$p'

# trim range against the calibration seeds' mismatch in the last sign-off
# run, outside CI: SHARES=model takes the shares from the model bench
SHARES ?= ring_cal
coverage:
	python3 model/coverage.py $(RUN) --shares $(SHARES)

# each block's shortest bench once at the crossed corners, outside CI. One
# worker a bench, since a bench's run folder is emptied by every run; a
# failing run is kept in its log and listed, and does not stop the others.
crossed:
	mkdir -p build/crossed
	printf '%s\n' $(CROSSED_BENCHES) | xargs -P $(JOBS) -I {} sh -c \
	    'for corner in $(CROSSED_CORNERS); do \
	        signoff sim $(CROSSED) {} --corner $$corner \
	            > build/crossed/{}.$$corner.log 2>&1 || echo "{} $$corner failed"; \
	    done'
	grep -H "^row " build/crossed/*.log || true

# spacing error of the ring from each device group's mismatch, outside CI:
# 10 seeds at the typical corner and 4 at the others, at most three ngspice
# runs at once; the tables are written to build/mismatch/CORNER.txt
MISMATCH       := python3 sweeps/mismatch_groups.py
MISMATCH_JOBS  ?= 3
MISMATCH_SEEDS := tt_25C_1v80:1-10 ss_125C_1v71:1-4 ff_n40C_1v89:1-4
mismatch-groups: layout
	for pair in $(MISMATCH_SEEDS); do \
	    corner=$${pair%%:*}; seeds=$${pair#*:}; \
	    $(MISMATCH) run --corner $$corner --seeds $$seeds --jobs $(MISMATCH_JOBS); \
	    $(MISMATCH) dac --corner $$corner --seeds $$seeds --jobs $(MISMATCH_JOBS); \
	    $(MISMATCH) table --corner $$corner | tee build/mismatch/$$corner.txt; \
	done
	for group in buffer_input ring_starve_p; do \
	    $(MISMATCH) sensitivity --corner tt_25C_1v80 --group $$group --jobs $(MISMATCH_JOBS); \
	done | tee build/mismatch/sensitivity.txt

clean:
	rm -rf build
