# ----------------------------------------------------------------------------
# Makefile    Build, bench and sign-off of the capwake macro
# ----------------------------------------------------------------------------

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM   := xschem -n -s -q -x --rcfile cells/xschemrc

.PHONY: all build netlist osdi sim logic test

all: build
	signoff sim signoff/capwake.toml wake --corner tt

build: netlist osdi sim layout pex

netlist: $(NETLISTS) build/netlist/midsupply_probe.spice build/netlist/capwake_core.spice

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/netlist/%.spice: cells/%.sch cells/%.sym cells/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# The stability bench reads the midsupply loops on this copy, with Tian
# probes in the vcm amplifier's feedback input and the replica amplifier's
# output (the drains of ML2 and ML4).
build/netlist/midsupply_probe.spice: build/netlist/midsupply.spice
	sed -e 's/^\.subckt midsupply /.subckt midsupply_probe /' \
	    -e 's/^XM2 drive vcm /XM2 drive vcm_sense /' \
	    -e 's/^XML2 control vcm /XML2 control_out vcm /' \
	    -e 's/^XML4 control replica_mirror /XML4 control_out replica_mirror /' \
	    -e 's/^\.ends/vprobe1 vcm_sense vcm dc 0 ac 0\niprobe1 0 vcm_sense dc 0 ac 0\nvprobe2 control control_out dc 0 ac 0\niprobe2 0 control dc 0 ac 0\n.ends/' \
	    $< > $@.tmp
	@test $$(grep -c -e '^\.subckt midsupply_probe ' -e '^XM2 drive vcm_sense ' \
	    -e '^XML2 control_out vcm ' -e '^XML4 control_out replica_mirror ' $@.tmp) = 4 \
	    || { echo "no probe break found in $<"; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@

# LVS schematic of the drawn core: the wire-load estimates are left out,
# because the extraction brings the real wiring.
build/netlist/capwake_core.spice: spice/capwake_core.spice build/netlist/opamp.spice build/netlist/cmos_switch.spice
	grep -h -v -i cparasitic $^ > $@

# ----------------------------------------------------------------------------
# Layout of the core
# ----------------------------------------------------------------------------

.PHONY: layout layout-png pex
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/capwake_core.gds

# Magic starts from an empty folder, so that no stale cell is read back.
build/layout/capwake_core.gds: layout/capwake_core.tcl layout/extblock.py
	@rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > magic.log 2>&1
	@test -s $@ || { tail -5 $(@D)/magic.log; exit 1; }
	klayout -zz -r layout/extblock.py -rd source=$@ -rd target=$@

# Magic's flat extraction of the core with its identical parallel fingers
# merged into one device each, which the benches simulate; the junction
# areas and wiring capacitance stay those of the unmerged extraction.
pex: build/pex/capwake_core.spice

build/pex/capwake_core.spice: build/layout/capwake_core.gds build/netlist/capwake_core.spice capwake/netlist.py
	@mkdir -p $(@D)
	python3 -m capwake.netlist $< build/netlist/capwake_core.spice $@ --rcfile $(MAGICRC)

# doc/capwake_core.png is committed; this target redraws it
layout-png: build/layout/capwake_core.gds layout/render.py
	KLAYOUT_PATH=$(PDK_ROOT)/$(PDK)/libs.tech/klayout klayout -zz -r layout/render.py \
	    -rd gds=$< -rd png=doc/capwake_core.png

# ----------------------------------------------------------------------------
# Sensor model
# ----------------------------------------------------------------------------

osdi: build/osdi/varactor.osdi

build/osdi/varactor.osdi: sensor/varactor.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# ----------------------------------------------------------------------------
# Sequencer for d_cosim
# ----------------------------------------------------------------------------

sim: build/sim/sequencer build/sim/sequencer_tb

build/sim/sequencer: rtl/sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

build/sim/sequencer_tb: rtl/sequencer.sv benches/logic/sequencer_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# the figures only; a run that prints none fails. signoff may run this at
# each corner at once, so each run logs into its own folder.
LOGIC_LOG = $(or $(SIGNOFF_DIR),build/sim)/sequencer_tb.log

logic: build/sim/sequencer_tb
	@vvp -n $< > $(LOGIC_LOG)
	@grep -E '^(failures|reset_unknown) = [0-9]+$$' $(LOGIC_LOG)

# ----------------------------------------------------------------------------
# Sequencer flow
# ----------------------------------------------------------------------------

.PHONY: flow

# The four figures only. signoff runs this at each corner at once, so each
# run builds in a folder of its own and logs there.
FLOW_DIR = $(or $(SIGNOFF_DIR),build/flow)

flow: rtl/sequencer.sv
	@python3 flow/run.py --work $(FLOW_DIR)/orfs --log $(FLOW_DIR)/flow.log

# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------

# Redraws every committed PNG of doc/datasheet.rst: the curves from a
# finished sign-off run and its model runs, and the layout from the GDS.
RUN   = build/signoff/capwake
MODEL = $(RUN)/spec/model

.PHONY: plots
plots: layout-png
	python3 doc/plots.py --run $(RUN) --model $(MODEL) --out doc

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# every configuration runs whole, even after one has failed
test: build
	python3 -m pytest -q tests
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# ----------------------------------------------------------------------------
# Crossed corners, outside CI
# ----------------------------------------------------------------------------

# Each block's shortest bench once at each crossed corner of
# benches/crossings/crossings.toml; doc/verification.rst keeps the results.
# signoff sim exits 1 on a missed row as on a crash, so every run goes ahead
# and the runs that did not pass are named at the end.
CROSSED_BENCHES := opamp_gain stability core_gap midsupply_loop startup phases
CROSSED_CORNERS := ss_hot_high ff_cold_low ss_fast_passives ff_slow_passives sf_cold_low fs_cold_low

.PHONY: crossings
crossings: build
	@failed=""; for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do \
	    signoff sim benches/crossings/crossings.toml $$bench --corner $$corner \
	        --out build/crossings/$$bench.$$corner || failed="$$failed $$bench.$$corner"; \
	done; done; \
	if [ -n "$$failed" ]; then echo "missed or failed:$$failed"; exit 1; fi

# ----------------------------------------------------------------------------
# Settling windows against long ones, outside CI
# ----------------------------------------------------------------------------

# Long-window copies of the whole-macro decks at every corner, and the
# difference that each CI window adds to each figure (doc/verification.rst)
.PHONY: windows
windows: build
	python3 benches/windows/make_long.py
	signoff sim build/windows/long.toml wake_long --corner tt,slow_cold,fast_hot \
	    --at vsense=-1,1 --out build/windows/wake
	signoff sim build/windows/long.toml transfer_long --corner tt,slow_cold,fast_hot \
	    --at vdd=3.3 --at temp=-40,125 --out build/windows/transfer
	signoff sim build/windows/long.toml baseline_long --corner tt --samples 3 \
	    --out build/windows/baseline
	python3 -m benches.windows.compare build/windows/wake build/windows/transfer build/windows/baseline

# ----------------------------------------------------------------------------
# Long records on the model, outside CI
# ----------------------------------------------------------------------------

# The model bench at each corner, then a 1 kHz sensor and 1 pF steps held for
# 1 ms each through the model; figures and plots land in build/records
# (doc/verification.rst keeps the figures).
.PHONY: records
records: build
	signoff sim signoff/capwake.toml model --corner tt,slow_cold,fast_hot --out build/records/runs
	python3 -m capwake.records build/records/runs --plots build/records > build/records/records.txt
	@cat build/records/records.txt
