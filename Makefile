# Tausink build and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := sink_bias sink_dac sink_ccii sink_ota sink_mirror
NETLISTS := $(CELLS:%=build/cells/%.spice)

CONFIG := signoff/tausink.toml
BENCH ?= codes
BLOCK_BENCHES := operating bias_op bias_ramp dac_op ccii_dc ccii_tran ota_ac mirror_op
CORNER ?= tt

.PHONY: all schematics netlists sim blocks test check signoff pending clean

all: netlists

netlists: $(NETLISTS)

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

signoff: netlists
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending || true

test:
	python3 -m pytest -q tests

# the pending list is printed whatever the verdict
check: netlists test
	signoff run $(CONFIG); status=$$?; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
