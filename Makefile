# Tausink build and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
CELLS := sink_bias sink_dac sink_ccii sink_core
NETLISTS := $(CELLS:%=build/cells/%.spice)

CONFIG := signoff/tausink.toml
BENCH ?= codes
BLOCK_BENCHES := operating bias_op bias_ramp dac_op ccii_dc ccii_tran ota_ac mirror_op gate_stress
CORNER ?= tt

# make crossings runs these at the corners of benches/crossings.toml
CROSSING_BENCHES := $(BLOCK_BENCHES) codes copy rout loop sleep wake supply step powerup open_led

.PHONY: all schematics netlists layout layout-plot layout-rules sim blocks test check signoff pending clean crossings step-loaded device-range \
	model-unseen model-files

all: netlists

netlists: $(NETLISTS)

# the drawn core: Magic runs its script in build/layout, KLayout plots it
layout: build/layout/sink_core.gds build/layout/sink_core_layout.png

# Magic exits 0 even when the script stops, so an old GDS is removed first
build/layout/sink_core.gds: layout/sink_core.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/sink_core.tcl > magic.log 2>&1
	@test -s $@ || { echo "magic wrote no $@"; tail -20 build/layout/magic.log; exit 1; }

build/layout/sink_core_layout.png: build/layout/sink_core.gds doc/plots/sink_core_layout.py
	rm -f $@
	$(PYTHON_EXE) doc/plots/sink_core_layout.py $< $@
	@test -s $@ || { echo "no plot written to $@"; exit 1; }

# the datasheet's copy of the plot is committed, so only this target rewrites it
layout-plot: build/layout/sink_core_layout.png
	cp $< doc/plots/sink_core_layout.png

# the schematics are typed out by scripts, which are committed beside them
schematics:
	cd cells/gen && for script in gen_*.py; do python3 $$script || exit 1; done

# xschem writes a leaf as a real .subckt only with top_is_subckt, and runs
# started together need their own HOME and an in-memory undo buffer
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells build/home/.xschem
	HOME=$(abspath build/home) xschem --rcfile $(XSCHEMRC) -n -s -q -x -o build/cells \
	  --tcl 'set top_is_subckt 1; set undo_type memory' $< > build/cells/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* is missing or has no .subckt"; cat build/cells/$*.log; rm -f $@; exit 1; }

# one bench at one corner while designing
sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the block and operating-point benches, which hold no row
blocks: netlists
	for bench in $(BLOCK_BENCHES); do signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

# Outside CI. A failed simulation is recorded, and makes the target fail after the record is written.
# Both targets run the schematics, because the block benches probe devices by their schematic names
# and the layout loads stand in for an extraction.
crossings: netlists
	python3 benches/crossings.py run --name 'make crossings' --config benches/crossings.toml \
	  --out build/crossings --jobs 4 --schematic $(CROSSING_BENCHES); status=$$?; \
	python3 benches/crossings.py record || exit 1; exit $$status

step-loaded: netlists
	python3 benches/crossings.py run --name 'make step-loaded' --config $(CONFIG) \
	  --out build/step_loaded --jobs 2 --corners tt,ss_hot --schematic step step_loaded; status=$$?; \
	python3 benches/crossings.py record || exit 1; exit $$status

# Outside CI. The model bench at each corner, then the steps that its fit never saw (2 to 16 and
# 8 to 31) on the transistors and the model. signoff's verdict on the rows is left to CI: a corner
# that leaves no figures is recorded as missing, and makes the target fail after the record is written.
MODEL_CORNERS := tt ss_cold ss_hot ff_hot
MODEL_RUNS := build/model_unseen

# The corners run side by side, two cores each.
model-unseen: netlists layout
	@rm -rf $(MODEL_RUNS) && mkdir -p $(MODEL_RUNS)
	for corner in $(MODEL_CORNERS); do \
	  ( TAUSINK_MODEL_COMMAND='make model-unseen' signoff sim $(CONFIG) model --corner $$corner -j 2 \
	      --out $(MODEL_RUNS)/$$corner > $(MODEL_RUNS)/$$corner.log 2>&1; \
	    python3 benches/model.py --unseen $(MODEL_RUNS)/$$corner/spec/model/$$corner \
	      > $(MODEL_RUNS)/$$corner-unseen.log 2>&1 || touch $(MODEL_RUNS)/$$corner.failed ) & \
	done; wait; \
	status=0; for corner in $(MODEL_CORNERS); do \
	  cat $(MODEL_RUNS)/$$corner-unseen.log; [ ! -e $(MODEL_RUNS)/$$corner.failed ] || status=1; \
	done; \
	python3 benches/model.py --record $(MODEL_RUNS) || exit 1; exit $$status

# committing what make model-unseen wrote is a step of its own
model-files:
	for corner in $(MODEL_CORNERS); do \
	  cp $(MODEL_RUNS)/$$corner/spec/model/$$corner/parameters_$$corner.json model/ || exit 1; \
	done
	cp $(MODEL_RUNS)/model_unseen.rst doc/model_unseen.rst

signoff: netlists
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending || true

test:
	python3 -m pytest -q tests

# every hv MOS device within the model's range, or listed in signoff/pending
device-range: netlists
	python3 checks/device_range.py

# our own LU.b and wide-line spacing measurement on the built core
layout-rules: layout
	python3 checks/layout_rules.py build/layout/sink_core.gds

# every configuration in signoff/ is run whole, and the pending list is printed whatever the verdict
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCK_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))
SINK_CORES := $(shell nproc)

# The block configurations are short, so they run one after another on two
# cores beside the sink's run, which keeps every core, and whose log is
# printed once it ends.
check: netlists layout test device-range layout-rules
	@mkdir -p build/check
	status=0; \
	signoff run -j $(SINK_CORES) $(CONFIG) > build/check/tausink.log 2>&1 & sink=$$!; \
	for config in $(BLOCK_CONFIGS); do signoff run -j 2 $$config || status=1; done; \
	wait $$sink || status=1; cat build/check/tausink.log; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
