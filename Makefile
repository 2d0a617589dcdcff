export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := sense lvlshift hlshift qdrv rdrv holdoff rdelay srlatch
DRAWN := rdrv qdrv lvlshift sense hlshift
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/bhiqa.toml
SIM := signoff sim $(CONFIG)
CORES ?= $(shell nproc)

.PHONY: all netlists typ check signoff corners holdoff layout drc lvs pex model count_loss datasheet long clean \
  long_holdoff long_spread long_quench long_crossings long_crossings_blocks long_crossings_channel \
  power_split reset_window reset_charge gate_timing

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

# every configuration but the locked limits, each judged by its own last line; the channel's configuration takes
# five eighths of the cores while the others run one after another beside it. On four cores or fewer it takes
# them all and the others one more job beside it, so that no core waits while the channel's runs remain.
MAIN_JOBS := $(shell echo $$(( $(CORES) > 4 ? $(CORES) * 5 / 8 : $(CORES) )))
SIDE_JOBS := $(shell echo $$(( $(CORES) > 4 ? $(CORES) - $(CORES) * 5 / 8 : 1 )))
OTHER_CONFIGS := $(filter-out %.limits.toml signoff/bhiqa.toml,$(wildcard signoff/*.toml))

signoff: netlists layout
	@signoff run $(CONFIG) -j $(MAIN_JOBS) >build/bhiqa.signoff.log 2>&1 & main=$$!; \
	for config in $(OTHER_CONFIGS); do \
	  signoff run $$config -j $(SIDE_JOBS) >build/$$(basename $$config .toml).signoff.log 2>&1; \
	done; wait $$main; \
	status=0; for config in $(CONFIG) $(OTHER_CONFIGS); do \
	  log=build/$$(basename $$config .toml).signoff.log; cat $$log; \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; exit $$status

check: netlists layout
	python3 -m pytest -q tests
	$(MAKE) signoff
	@echo "signoff/pending:"
	@cat signoff/pending

# the drawn core: GDS under build/gds, the own extractions of cells with an isolated p-well under build/own
layout: build/gds/.done

build/gds/.done: layout/core.tcl layout/rhigh_layers.py
	@mkdir -p build/gds
	@rm -f build/gds/*.gds build/own/*.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null >build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@! grep -A3 '^Error' build/layout.log
	@for cell in $(DRAWN); do test -s build/gds/$$cell.gds || { echo "no GDS for $$cell"; exit 1; }; done
	python3 layout/rhigh_layers.py build/gds/sense.gds
	@touch $@

drc lvs pex: layout netlists
	@status=0; for cell in $(DRAWN); do \
	  signoff run signoff/$$cell.toml --only $@ >build/$$cell.$@.log 2>&1; \
	  grep -v 'note:' build/$$cell.$@.log | tail -n 4; \
	  tail -n 1 build/$$cell.$@.log | grep -Eq '^SIGNOFF (PARTIAL|OPEN)' || status=1; \
	done; exit $$status

doc/core.png: build/gds/.done tools/plot_layout.py
	python3 tools/plot_layout.py $@ $(DRAWN:%=build/gds/%.gds)

model: netlists layout
	$(SIM) model --corner tt,ss_cold,ff_hot -j 3
	python3 tools/model_table.py build/signoff/bhiqa.sim.model/spec/model tt ss_cold ff_hot

# long record outside CI: the model bench at the three corners and the count-loss runs at tt and ss_cold, then
# doc/count_loss.md and its plot, which list every run that failed
COUNT_LOSS := build/count_loss
COUNT_LOSS_JOBS ?= 3
COUNT_LOSS_RUNS := train_1m train_10m train_20m train_40m reset_photon

count_loss: netlists layout
	@status=0; \
	$(SIM) model --corner tt,ss_cold,ff_hot -j $(COUNT_LOSS_JOBS) --out $(COUNT_LOSS)/model || status=1; \
	signoff sim signoff/long/count_loss.toml $(COUNT_LOSS_RUNS) --corner tt,ss_cold -j $(COUNT_LOSS_JOBS) \
	  --out $(COUNT_LOSS)/records || status=1; \
	python3 tools/count_loss_doc.py $(COUNT_LOSS)/model $(COUNT_LOSS)/records doc/count_loss.md doc/count_loss.png \
	  || status=1; \
	exit $$status

# logic power at 10 Mcounts/s by block and domain, tt: the power testbench on a copy of the channel whose
# instances take their supplies through their own sources
power_split: netlists layout
	python3 tools/power_split.py deck spice/bhiqa.spice benches/power.spice build/power/power_split.spice
	signoff sim signoff/long/power.toml power_split --corner tt --out build/long/power_split
	python3 tools/power_split.py table build/long/power_split/spec/power_split/tt/run.log

# the reset cell against ControlR and the reset driver against the diode's capacitance, and the charge of a
# photon in the reset against ControlR (datasheet, Reset and Integration)
reset_window: netlists
	signoff sim signoff/long/reset.toml reset_window --corner tt,ss_cold,ff_hot -j 3 --out build/long/reset_window

reset_charge: netlists layout
	signoff sim signoff/long/count_loss.toml reset_photon --corner tt,ss_cold \
	  --at ctrlr_fraction=0,0.25,0.5,0.75,1 -j $(COUNT_LOSS_JOBS) --out build/long/reset_photon

# photons just before Gate rises and just after it falls: the Gate setup time and the late counts (datasheet)
gate_timing: netlists layout
	signoff sim signoff/long/gate_timing.toml gate_timing --corner tt,ss_cold,ff_hot -j 3 --out build/long/gate_timing

# tables of doc/datasheet.md from the last run of the channel's configuration (make signoff)
datasheet:
	python3 tools/datasheet.py doc/datasheet.md build/signoff/bhiqa signoff/bhiqa.limits.toml $(CONFIG)

# long records: sweeps too long for CI, written to doc/ with failures kept. Each generator runs even when its
# simulation failed, records what it found, and exits 1 if any run gave no figure (make -k long runs them all).
LONG := build/long
LONG_JOBS ?= 3
LONG_CORNERS := tt ss_cold ff_hot
LONG_CROSSINGS := ss_hot_low ff_cold_high ff_hot_low ss_cold_bcs ff_hot_wcs
LONG_VQ := 1.5 2.0 2.5 3.0 3.3
SPREAD_SAMPLES := 300
comma := ,
space := $(empty) $(empty)
HOLDOFF_SWEEP := signoff sim signoff/long/holdoff.toml holdoff_curves -j $(LONG_JOBS) --out $(LONG)/holdoff
SPREAD_SIM := $(SIM) holdoff_30 --corner tt --samples $(SPREAD_SAMPLES) -j $(LONG_JOBS) --out $(LONG)/spread
QUENCH_SIM := $(SIM) channel --corner $(subst $(space),$(comma),$(LONG_CORNERS)) \
  --at vq=$(subst $(space),$(comma),$(LONG_VQ)) -j $(LONG_JOBS) --out $(LONG)/quench
CROSSINGS_RUN := signoff run signoff/crossings.toml -j $(LONG_JOBS) --out $(LONG)/crossings
CROSSINGS_SIM := signoff sim signoff/long/crossings.toml channel function -j $(LONG_JOBS) --out $(LONG)/crossings_channel

long: count_loss long_holdoff long_spread long_quench long_crossings power_split reset_window reset_charge \
  gate_timing

long_holdoff: netlists
	-$(HOLDOFF_SWEEP)
	python3 tools/long_records.py holdoff $(LONG)/holdoff doc/holdoff_curves.md doc/holdoff_curves.png \
	  --corners $(LONG_CORNERS) $(LONG_CROSSINGS) --command "$(HOLDOFF_SWEEP)"

long_spread: netlists
	-$(SPREAD_SIM)
	python3 tools/long_records.py spread $(LONG)/spread doc/holdoff_spread.md doc/holdoff_spread.png \
	  --samples $(SPREAD_SAMPLES) --command "$(SPREAD_SIM)"

long_quench: netlists layout
	-$(QUENCH_SIM)
	python3 tools/long_records.py quench $(LONG)/quench doc/quench_vq.md doc/quench_vq.png \
	  --corners $(LONG_CORNERS) --vq $(LONG_VQ) --command "$(QUENCH_SIM)"

long_crossings_blocks: netlists layout
	-$(CROSSINGS_RUN)

long_crossings_channel: netlists layout
	-$(CROSSINGS_SIM)

long_crossings: long_crossings_channel long_crossings_blocks
	python3 tools/long_records.py crossings $(LONG)/crossings $(LONG)/crossings_channel doc/crossings.md \
	  --corners $(LONG_CROSSINGS) --blocks-command "$(CROSSINGS_RUN)" --channel-command "$(CROSSINGS_SIM)"

clean:
	rm -rf build
