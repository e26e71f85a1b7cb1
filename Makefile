# fusmir: double-balanced current-mode downconversion mixer, IHP SG13G2.
# `make typ` runs the main job; `make test` runs the whole sign-off (every corner, mismatch samples).
SHELL := /bin/bash
CELLS := fusmir_core fusmir_lobuf fusmir_bias fusmir_ctrl
NETDIR := build/netlist
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/fusmir.toml
MERGED := build/extracted/fusmir_core.merged.spice

.PHONY: all netlist unit typ crossings corners test tools layout layout-png extract model datasheet band clean

all: typ

tools:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set (the IHP SG13G2 kit is needed)"; exit 1; }
	@test -f "$(XSCHEMRC)" || { echo "error: no IHP SG13G2 kit under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	@for t in xschem ngspice magic netgen klayout signoff python3; do command -v $$t >/dev/null || { echo "error: $$t is not on PATH"; exit 1; }; done
	@python3 -c 'import numpy' || { echo "error: python3 has no numpy (benches/post.py needs it)"; exit 1; }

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
typ: netlist
	signoff sim $(CONFIG) gain --corner tt --schematic
	signoff sim $(CONFIG) idd --corner tt --schematic

# Every corner, plus the fixed-seed mismatch samples (signoff's own run).
corners: netlist build/layout/fusmir_core.gds $(MERGED)
	signoff run $(CONFIG)

# Crossings, outside CI: each block's shortest bench (core: core_response; LO buffer: gate_peak; bias: gain, which
# prints VG, M7's margin and the output resistance; control: wake) once at the locked corners crossed the other
# way (signoff/crossings.toml). Figures in build/crossings/*/spec/values.csv.
CROSS_BENCHES := core_response gate_peak gain wake
crossings: netlist build/layout/fusmir_core.gds $(MERGED)
	signoff sim signoff/crossings.toml $(CROSS_BENCHES) --corner ss_cold --at vdd=1.32 --out build/crossings/ss_cold_1v32
	signoff sim signoff/crossings.toml $(CROSS_BENCHES) --corner ff_hot --at vdd=1.08 --out build/crossings/ff_hot_1v08
	signoff sim signoff/crossings.toml $(CROSS_BENCHES) --corner ss_bcs --out build/crossings/ss_bcs
	signoff sim signoff/crossings.toml $(CROSS_BENCHES) --corner ff_wcs --out build/crossings/ff_wcs

# Known-answer tests of the measurement code (benches/post.py), inputs in tests/cases/: seconds.
unit:
	python3 -m unittest discover -s tests -v

# The test command of README and CI: the measurement code's tests, signoff over every row and corner, then the
# open items.
test: unit netlist build/layout/fusmir_core.gds $(MERGED)
	signoff lock
	set -o pipefail; signoff run signoff/core.toml 2>&1 | tee build/signoff-core.log
	set -o pipefail; signoff run $(CONFIG) 2>&1 | tee build/signoff.log
	@echo "== signoff/pending (open items) =="; cat signoff/pending

# The drawn core: Magic places the kit's generated devices and straps them (layout/core.tcl, one script); signoff
# then runs DRC, LVS, extraction and the core's own row at every corner (signoff/core.toml).
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
build/layout/fusmir_core.gds: layout/core.tcl
	@mkdir -p build/layout; rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null >build/layout/core.log 2>&1
	@test -s $@ || { echo "error: magic wrote no $@, see build/layout/core.log"; exit 1; }

layout: tools netlist build/layout/fusmir_core.gds
	signoff run signoff/core.toml

# docs/core.png: the drawn core in the kit's layer colours.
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

model datasheet band:
	@echo "make $@: not built yet; it stands in signoff/pending"; exit 1

clean:
	rm -rf build
