# leeward-prims build: layouts, schematics and bench decks into build/, then
# the sign-off run.

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must hold sky130A)
endif

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
JOBS ?= $(shell nproc)

GENERATORS := $(wildcard prims/*.tcl)
BENCHES := $(patsubst xschem/tb_%.sch,build/benches/%.spice,$(wildcard xschem/tb_*.sch))
BLOCKS := chopper_ota
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc

.PHONY: all views layout outlines schematics blocks benches extract rings ring-rule signoff test unit clean

all: views rings signoff

views: layout outlines schematics blocks benches extract

# layouts
layout: build/gds/.done
build/gds/.done: $(GENERATORS)
	@rm -f $@
	@mkdir -p build/gds
	OUT=build/gds $(MAGIC) prims/build_layout.tcl </dev/null >build/layout.log 2>&1 \
	    || { grep -E '^(error|  )' build/layout.log; exit 1; }
	@grep -E '^wrote' build/layout.log
	@touch $@

# outline of every cell, compared by signoff with the committed prims/outlines.txt
outlines: build/outlines.txt
build/outlines.txt: build/gds/.done prims/write_outlines.tcl prims/outline.py checks/guard_ring_rule.py
	tclsh prims/write_outlines.tcl build/gds $@

# schematics, written from the variant table alone
schematics: build/spice/.done
build/spice/.done: $(GENERATORS)
	tclsh prims/write_spice.tcl build/spice
	@touch $@

# merged extraction of every cell: Magic's flat netlist with capacitance,
# parallel fingers merged and named after the schematic
extract: build/merged/.done
build/merged/.done: build/gds/.done build/spice/.done extract/magic.tcl extract/merge.tcl checks/device_map.tcl
	@rm -f $@
	@mkdir -p build/merged/magic
	@cells=$$(echo 'source prims/draw.tcl; puts [lmap entry [prims::variants] {lindex $$entry 0}]' | tclsh); \
	OUT=build/merged/magic GDS=build/gds CELLS="$$cells" $(MAGIC) extract/magic.tcl </dev/null >build/merged/magic.log 2>&1 \
	    || { grep -E '^error' build/merged/magic.log; exit 1; }; \
	for cell in $$cells; do \
	    tclsh extract/merge.tcl $$cell build/merged/magic/$$cell.magic.spice \
	        build/spice/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done
	@touch $@

# block schematics, drawn in xschem from kit symbols and written as subcircuits
blocks: $(patsubst %,build/spice/%.spice,$(BLOCKS))
build/spice/chopper_ota.spice: xschem/chopper_ota.sch xschem/chopper_ota.sym xschem/xschemrc
	@mkdir -p build/spice build/xschem $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $< >build/xschem/chopper_ota.log 2>&1 \
	    || { cat build/xschem/chopper_ota.log; exit 1; }
	@grep -q '^\.subckt chopper_ota ' build/xschem/chopper_ota.spice || { cat build/xschem/chopper_ota.log; exit 1; }
	cp build/xschem/chopper_ota.spice $@

# bench decks, written by xschem from the testbench schematics
benches: $(BENCHES)
build/benches/%.spice: xschem/tb_%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/benches build/xschem $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@test -s build/xschem/tb_$*.spice || { cat build/xschem/$*.log; exit 1; }
	cp build/xschem/tb_$*.spice $@

# lone guard rings have no device for LVS; their connectivity is checked here
rings: layout
	$(MAGIC) checks/run_ring_net.tcl </dev/null >build/rings.log 2>&1; \
	    status=$$?; grep -E 'ring_net' build/rings.log; exit $$status

# every transistor of every cell in a closed tap ring of its own type
ring-rule: layout schematics
	tclsh checks/run_guard_ring_rule.tcl build

# signoff only notes a missed stretch row, so pending_stretch requires its row
# in signoff/pending
signoff: views
	@status=0; \
	signoff run signoff/prims.toml -j $(JOBS) || status=1; \
	signoff run signoff/chopper_ota.toml -j $(JOBS) || status=1; \
	tclsh checks/pending_stretch.tcl signoff/pending \
	    build/signoff/prims/report.json build/signoff/chopper_ota/report.json || status=1; \
	exit $$status

# The bench tests need the decks and schematics in build/, and the ring tests
# judge the extractions that make rings writes. A failing ring check still
# leaves its extractions, so the tests run after it either way.
unit: views
	@status=0; \
	$(MAKE) --no-print-directory rings || status=1; \
	$(MAKE) --no-print-directory ring-rule || status=1; \
	tclsh tests/all.tcl || status=1; \
	exit $$status

# own tests first, then sign-off
test:
	@status=0; \
	$(MAKE) --no-print-directory unit || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	exit $$status

clean:
	rm -rf build
