# fusmir: double-balanced current-mode downconversion mixer, IHP SG13G2.
# `make typ` runs the main job; `make test` runs the whole sign-off (every corner, mismatch samples).
SHELL := /bin/bash
# fusmir_ctrl is not among them: it is the control logic's routed netlist (`make flow`, below).
CELLS := fusmir_core fusmir_lobuf fusmir_pre fusmir_bias
NETDIR := build/netlist
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/fusmir.toml
MERGED := build/extracted/fusmir_core.merged.spice
FLOW_SPICE := build/flow/fusmir_ctrl.spice

.PHONY: all netlist unit typ crossings corners test test-inputs layout-inputs tools layout layout-png extract flow model model-refit model-records datasheet band nf-check supply-ramp leak-sweep leak-sweep-runs clean

all: typ

tools:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set (the IHP SG13G2 kit is needed)"; exit 1; }
	@test -f "$(XSCHEMRC)" || { echo "error: no IHP SG13G2 kit under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	@for t in xschem ngspice magic netgen klayout iverilog vvp openroad yosys signoff python3; do command -v $$t >/dev/null || { echo "error: $$t is not on PATH"; exit 1; }; done
	@python3 -c 'import numpy' || { echo "error: python3 has no numpy (tools/post.py needs it)"; exit 1; }

# xschem writes each leaf as a .subckt with its children; a stale or partial netlist is never kept.
netlist: tools
	@mkdir -p $(NETDIR) "$${HOME:?HOME is not set}/.xschem"
	@for c in $(CELLS); do \
	  rm -f $(NETDIR)/$$c.spice; \
	  xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl "set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells" \
	    -o $(NETDIR) -N $$c.spice cells/$$c.sch </dev/null >$(NETDIR)/$$c.log 2>&1 \
	    || { echo "error: xschem failed on cells/$$c.sch (exit $$?), see $(NETDIR)/$$c.log"; exit 1; }; \
	  grep -qi "^\.subckt $$c " $(NETDIR)/$$c.spice && grep -qi "^\.ends" $(NETDIR)/$$c.spice \
	    || { echo "error: $(NETDIR)/$$c.spice holds no .subckt $$c"; exit 1; }; \
	  ! grep -q "IS MISSING" $(NETDIR)/$$c.spice || { echo "error: a child of $$c is missing"; exit 1; }; \
	  echo "netlist: $(NETDIR)/$$c.spice"; \
	done

# The whole mixer, schematic, typical corner, 2.5 GHz RF, 2.4 GHz LO: gain (with VG and M7's margin) and current.
typ: netlist $(FLOW_SPICE)
	signoff sim $(CONFIG) gain --corner tt --schematic
	signoff sim $(CONFIG) idd --corner tt --schematic

# Every corner, plus the fixed-seed mismatch samples (signoff's own run).
corners: netlist build/layout/fusmir_core.gds $(MERGED) $(FLOW_SPICE)
	signoff run $(CONFIG)

# Crossings, outside CI: each block's shortest bench (core: core_response; LO buffer: gate_peak; bias: gain, which
# prints VG, M7's margin and the output resistance; control: wake) once at the locked corners crossed the other
# way (signoff/crossings.toml). Figures in build/crossings/*/spec/values.csv.
CROSS_BENCHES := core_response gate_peak gain wake
crossings: netlist build/layout/fusmir_core.gds $(MERGED) $(FLOW_SPICE)
	signoff sim signoff/crossings.toml $(CROSS_BENCHES) --corner ss_cold --at vdd=1.32 --out build/crossings/ss_cold_1v32
	signoff sim signoff/crossings.toml $(CROSS_BENCHES) --corner ff_hot --at vdd=1.08 --out build/crossings/ff_hot_1v08
	signoff sim signoff/crossings.toml $(CROSS_BENCHES) --corner ss_bcs --out build/crossings/ss_bcs
	signoff sim signoff/crossings.toml $(CROSS_BENCHES) --corner ff_wcs --out build/crossings/ff_wcs

# The control logic (rtl/fusmir_ctrl.sv) through OpenROAD-flow-scripts' stock flow on ihp-sg13g2, timed at the
# kit's slow and fast corners (flow/run.sh, about a minute; openroad, yosys and ORFS at FLOW_HOME, default
# /opt/orfs/flow). build/flow/fusmir_ctrl.spice is the routed netlist that the transistor benches simulate as
# fusmir_ctrl (signoff/fusmir.toml, [[cell]]); the run prints worst_slack_ns and violations. It runs without the
# make flags of a parallel make around it (make test's): ORFS's own make is not run in parallel.
$(FLOW_SPICE): rtl/fusmir_ctrl.sv $(wildcard flow/*)
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL flow/run.sh build/flow

flow: $(FLOW_SPICE)

# the model's table (model/params.svh), outside CI: tools/model.py --fit at each corner (signoff/model.toml, bench
# model_fit: six decks a corner, about 15 minutes; its rows judge the fitted model's wake and the 500 ohm check,
# and a missed one is printed, not fatal), then the table from the four runs' fit.json (--table refuses a corner
# with no fit, a fit that did not settle or a wake time that misses). CI's bench model runs the table that ships.
MODEL_CORNERS := tt ss_cold ss_hot ff_hot
MODEL_RUNS := $(MODEL_CORNERS:%=model-%)
.PHONY: $(MODEL_RUNS)
$(MODEL_RUNS): model-%: tools netlist $(MERGED) $(FLOW_SPICE)
	@rm -rf build/model/$*; mkdir -p build/model
	signoff sim signoff/model.toml model_fit --corner $* --out build/model/$* 2>&1 | tee build/model/$*.log; \
	  echo "make model: model_fit at $* in build/model/$*, signoff exit $${PIPESTATUS[0]} (1 also for a missed row), log build/model/$*.log"

model: $(MODEL_RUNS)
	python3 tools/model.py --table -o model/params.svh $(addprefix build/model/,$(MODEL_CORNERS))
	@echo "make model: ran tools/model.py --fit (signoff sim signoff/model.toml model_fit) at $(MODEL_CORNERS) in build/model/CORNER, then tools/model.py --table: model/params.svh"

# the fit again from the transistor runs that make model left in build/model (after a change to the model's
# equations alone: Icarus only), then the table
model-refit: tools
	for c in $(MODEL_CORNERS); do python3 tools/model.py --refit --jobs 2 build/model/$$c || exit 1; done
	python3 tools/model.py --table -o model/params.svh $(addprefix build/model/,$(MODEL_CORNERS))

# records outside CI (for the datasheet): the table that ships over make band's 15 points (doc/records/band.csv),
# against the level and against EN's timing, at the four corners, and the fit runs' 500 ohm checks
model-records: tools
	python3 tools/model.py --records doc/records/model --jobs 8 $(addprefix build/model/,$(MODEL_CORNERS))

# The datasheet, doc/datasheet.md with its curves (doc/ds_*.png), written by tools/datasheet.py from: the
# sign-off run of `make test` (build/signoff/fusmir and build/signoff/core; made here first when missing), the IREF
# runs at 45 and 55 uA at tt (made here), and the recorded sweeps in doc/records (`make band`, `make
# model-records`, `make nf-check`). It needs matplotlib.
datasheet: tools $(FLOW_SPICE)
	@python3 -c 'import matplotlib' || { echo "error: python3 has no matplotlib (the datasheet's curves need it)"; exit 1; }
	@if [ ! -f build/signoff/fusmir/report.json ] || [ ! -f build/signoff/core/report.json ]; then \
	  echo "make datasheet: no sign-off run in build/signoff: running make test first"; $(MAKE) test || exit 1; fi
	rm -rf build/datasheet/iref
	signoff sim $(CONFIG) gain idd --corner tt --at iref=45e-6,55e-6 --out build/datasheet/iref
	python3 tools/datasheet.py --run build/signoff/fusmir --core build/signoff/core --iref build/datasheet/iref --records doc/records --out doc
	@echo "make datasheet: wrote doc/datasheet.md from build/signoff (make test), build/datasheet/iref (signoff sim gain idd at IREF 45 and 55 uA) and doc/records"

# The noise figure's transient cross-check, outside CI (tools/nf_transient.py): seeded noise sources sized from
# .noise, the LO running, at tt and ss_cold on the extracted core (about 25 minutes a corner), then the record
# doc/records/nf_transient.csv, which the datasheet states beside the .noise estimate.
nf-check: tools netlist $(MERGED) $(FLOW_SPICE)
	python3 tools/nf_transient.py --config build/nftran/try.toml
	for c in tt ss_cold; do rm -rf build/nftran/$$c; signoff sim build/nftran/try.toml nf_transient --corner $$c -j 1 --out build/nftran/$$c || exit 1; done
	python3 tools/nf_transient.py --record doc/records/nf_transient.csv build/nftran/tt/spec/nf_transient/tt build/nftran/ss_cold/spec/nf_transient/ss_cold
	@echo "make nf-check: ran tools/nf_transient.py's bench at tt and ss_cold (build/nftran/CORNER), then wrote doc/records/nf_transient.csv"

# Known-answer tests of the measurement code (tools/post.py), inputs in tests/cases/: seconds.
unit:
	python3 -m unittest discover -s tests -v

# The test command of README and CI: the measurement code's tests, signoff over every row and corner, then the
# open items.
test: test-inputs
	signoff lock
	set -o pipefail; signoff run signoff/core.toml 2>&1 | tee build/signoff-core.log
	set -o pipefail; signoff run $(CONFIG) 2>&1 | tee build/signoff.log
	@echo "== signoff/pending (open items) =="; cat signoff/pending

# what signoff needs, made side by side: the known-answer tests, the control logic's flow, and the netlists with
# the drawn core and its extraction (in turn: each needs the one before)
test-inputs:
	$(MAKE) -j3 unit $(FLOW_SPICE) layout-inputs

layout-inputs:
	$(MAKE) netlist
	$(MAKE) build/layout/fusmir_core.gds $(MERGED)

# The drawn core: Magic places the kit's generated devices and straps them (layout/core.tcl, one script); signoff
# then runs DRC, LVS, extraction and the core's own row at every corner (signoff/core.toml).
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
build/layout/fusmir_core.gds: layout/core.tcl
	@mkdir -p build/layout; rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null >build/layout/core.log 2>&1
	@test -s $@ || { echo "error: magic wrote no $@, see build/layout/core.log"; exit 1; }

layout: tools netlist build/layout/fusmir_core.gds
	signoff run signoff/core.toml

# doc/core.png: the drawn core in the kit's layer colours.
layout-png: build/layout/fusmir_core.gds
	klayout -zz -r layout/core_png.py

# The extracted core back into the benches: signoff's extraction (capacitance only) of the drawn core, then the
# three rows that the specification judges extracted (conversion_gain, return_loss, wake_time) at the typical
# corner; signoff/fusmir.toml gives fusmir_core its layout, so `make test` runs every bench on it at every corner.
# The benches simulate signoff's extraction with parallel fingers merged (layout/merge_fingers.py; the
# per-finger netlist is five times slower), named as fusmir_core's `extracted` netlist in signoff/fusmir.toml.
$(MERGED): build/layout/fusmir_core.gds layout/merge_fingers.py cells/fusmir_core.sch cells/fusmir_input.sch cells/fusmir_quad.sch cells/fusmir_output.sch
	$(MAKE) netlist
	signoff extract signoff/core.toml fusmir_core
	python3 layout/merge_fingers.py build/extracted/fusmir_core.spice $@

extract: tools netlist $(MERGED)
	signoff sim $(CONFIG) gain s11 wake --corner tt --out build/signoff/extract


# The long band sweep, outside CI (`make band`; signoff/band.toml: the bench band_sweep, 15 RF points from 0.50 to
# 4.00 GHz with LO = RF - 100 MHz, and rows that carry each point and the spread into values.csv): one signoff run
# a corner on the extracted core, about 30 min each (`make -j2 band` runs two at once), then the record,
# doc/band.md and doc/band.png (tools/band_report.py, which needs matplotlib). A run that fails or misses a row
# still goes into the record, named; the generator exits non-zero when a run gave no figures.
BAND_CORNERS := tt ss_cold ss_hot ff_hot
BAND_RUNS := $(BAND_CORNERS:%=band-%)
.PHONY: band-tools $(BAND_RUNS)
band-tools: tools
	@python3 -c 'import matplotlib' || { echo "error: python3 has no matplotlib (make band plots doc/band.png with it)"; exit 1; }

$(BAND_RUNS): band-%: band-tools netlist $(MERGED) $(FLOW_SPICE)
	@rm -rf build/band/$*; mkdir -p build/band
	signoff sim signoff/band.toml band_sweep --corner $* --out build/band/$* 2>&1 | tee build/band/$*.log; \
	  echo "make band: band_sweep at $* in build/band/$*, signoff exit $${PIPESTATUS[0]} (1 also for a missed row), log build/band/$*.log"

# The supply ramp with EN tied to VDD, outside CI (`make supply-ramp`; signoff/ramp.toml): benches/supply_ramp.sp
# on slow, cold silicon at 1.32 V at three rise times, three runs at once (the 1 us ramp takes about a quarter of an
# hour), then doc/records/supply_ramp.csv, a copy of the runs' values.csv under a line naming its source.
RAMP_TIMES := 50e-9,200e-9,500e-9,1e-6
supply-ramp: tools netlist $(MERGED) $(FLOW_SPICE)
	rm -rf build/ramp
	signoff sim signoff/ramp.toml supply_ramp --corner ss_cold --at vdd=1.32 --at tramp=$(RAMP_TIMES) -j 3 --out build/ramp
	{ echo "# generated by make supply-ramp (signoff sim signoff/ramp.toml supply_ramp, ss_cold, vdd 1.32 V, tramp $(RAMP_TIMES)) at commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- cells netlist benches || echo ' (not clean)'); do not edit"; cat build/ramp/spec/values.csv; } > doc/records/supply_ramp.csv
	@echo "make supply-ramp: ran benches/supply_ramp.sp (build/ramp), then wrote doc/records/supply_ramp.csv"

band: $(BAND_RUNS)
	python3 tools/band_report.py $(BAND_CORNERS:%=build/band/%/spec/values.csv)
	@echo "make band: ran signoff sim signoff/band.toml band_sweep at $(BAND_CORNERS) (build/band/CORNER), then tools/band_report.py: doc/band.md, doc/band.png"

# LO-to-IF leakage against LO frequency, outside CI (design review F18): the leak bench at tt, extracted core, at
# LEAK_LOS (each a multiple of 20 MHz: leak.sp's window holds whole LO periods), nominal (--samples 0) and under
# the 20 fixed-seed mismatch samples of the rows lo_if_leakage and if_dc_diff; about 90 runs of a minute or two.
# Then the record doc/records/leak_lo_sweep.csv (tools/post.py leak_sweep): per LO frequency the nominal and
# the worst sample of lo_if_db and if_dc_diff_ma. signoff exits 1 when if_dc_diff misses, so its exit is only
# printed; the record refuses a run that left no figure.
LEAK_LOS := 0.4e9,1.4e9,2.4e9,3.9e9
LEAK_OUT ?= build/leak_sweep
LEAK_JOBS ?= 3
LEAK_RECORD := doc/records/leak_lo_sweep.csv
leak-sweep-runs: tools netlist $(MERGED) $(FLOW_SPICE)
	@rm -rf $(LEAK_OUT); mkdir -p $(LEAK_OUT)
	signoff sim $(CONFIG) leak --corner tt --samples 0 --at flo=$(LEAK_LOS) -j $(LEAK_JOBS) --out $(LEAK_OUT)/nominal \
	  >$(LEAK_OUT)/nominal.log 2>&1; echo "make leak-sweep: nominal runs, signoff exit $$?, log $(LEAK_OUT)/nominal.log"
	signoff sim $(CONFIG) leak --corner tt --samples 20 --at flo=$(LEAK_LOS) -j $(LEAK_JOBS) --out $(LEAK_OUT)/samples \
	  >$(LEAK_OUT)/samples.log 2>&1; echo "make leak-sweep: 20 samples, signoff exit $$?, log $(LEAK_OUT)/samples.log"

leak-sweep: leak-sweep-runs
	python3 tools/post.py leak_sweep $(LEAK_RECORD) $(LEAK_OUT)/nominal $(LEAK_OUT)/samples \
	  "made by make leak-sweep (signoff sim $(CONFIG) leak --corner tt --at flo=$(LEAK_LOS), --samples 0 and 20) at commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- benches netlist cells signoff || echo ' (not clean)'); do not edit"

clean:
	rm -rf build
