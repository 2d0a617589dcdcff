export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := sense lvlshift hlshift qdrv rdrv holdoff rdelay srlatch
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/bhiqa.toml
SIM := signoff sim $(CONFIG)
CORES ?= $(shell nproc)

.PHONY: all netlists typ check signoff corners holdoff layout drc lvs pex model datasheet long clean

all: netlists

netlists: $(NETLISTS)

# top_is_subckt keeps the .subckt lines, so the cells include into hand-written SPICE
build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $< >$(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; cat $(@D)/$*.log; exit 1; }

typ: netlists
	$(SIM) channel --corner tt
	python3 tools/plot_cycle.py build/signoff/bhiqa.sim.channel/spec/channel/tt/channel.dat doc/channel_cycle.png

corners: netlists
	$(SIM) channel --corner tt,ss_cold,ff_hot -j 3

holdoff: netlists
	$(SIM) holdoff --corner tt,ss_cold,ff_hot -j 3

# every configuration but the locked limits, each judged by its own last line
signoff: netlists
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config -j $(CORES) 2>&1 | tee build/$$name.signoff.log; \
	  tail -n 1 build/$$name.signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; exit $$status

check: netlists
	python3 -m pytest -q tests
	$(MAKE) signoff
	@echo "signoff/pending:"
	@cat signoff/pending

layout drc lvs pex:
	@echo "make $@: the drawn core (sense, lvlshift, hlshift, qdrv, rdrv) is not laid out yet"; exit 1

model: netlists
	$(SIM) model --corner tt,ss_cold,ff_hot -j 3

datasheet:
	@echo "make datasheet: the datasheet is not built yet"; exit 1

long:
	@echo "make long: the long records are not written yet"; exit 1

clean:
	rm -rf build
