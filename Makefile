# hapra: exact and approximate mirror full-adder cells for IHP SG13G2

export PDK := ihp-sg13g2
SHELL := /bin/bash

# variant and drive of every cell that has a recipe
BUILT := mafa/1 maji/1 ama2/1 ama4/1 ama1/1 ama3/1 mafa/2
CELLS := $(foreach item,$(BUILT),hapra_$(subst /,_,$(item)))
VIEWS := cdl lef verilog lib
CORNERS := tt,ss

# blocks of the built approximate variants and of hapra_mafa_2; make routes all but the k = 4 blocks
# and rca16_exact_2, which make study routes
export FLOW_HOME ?= /opt/orfs/flow
VARIANTS := $(patsubst %/1,%,$(filter ama%/1,$(BUILT)))
BLOCKS := hapra_library rca16_exact rca16_exact_2 rca16_kit $(foreach variant,$(VARIANTS),rca16_$(variant)_k4 rca16_$(variant)_k8)
ROUTED := hapra_library rca16_exact rca16_kit $(foreach variant,$(VARIANTS),rca16_$(variant)_k8)

# tests/cases/add16_rtl.v synthesised by the flow through flow/adders.v; make adder-hook routes the
# same RTL with the flow's own carry map and without the hook
RTL := add16_rtl
RTL_COMPARED := add16_rtl_prefix add16_rtl_plain

# the study's blocks; CI runs the routed ones at tt, make study routes the rest and runs every corner
STUDIED := rca16_exact rca16_exact_2 rca16_kit $(foreach variant,$(VARIANTS),rca16_$(variant)_k4 rca16_$(variant)_k8)
STUDIED_CI := $(filter $(ROUTED),$(STUDIED))
KIT_CELLS := sg13g2_xor2_1 sg13g2_and2_1 sg13g2_a21o_1

.PHONY: all layout lef cdl extract lib verilog blocks route views leaves unit access metal2 abc icarus icarus-routed signoff test corners study study-ci adder-hook

all: layout lef cdl lib verilog route

layout:
	@for item in $(BUILT); do tclsh gen/cell.tcl $${item%/*} $${item#*/} || exit 1; done

lef: layout
	tclsh gen/lef.tcl $(CELLS)

cdl:
	tclsh gen/cdl.tcl $(CELLS)

# the netlists that signoff simulates, which the characteriser must use too; the study takes the
# kit cells of rca16_kit from the same extraction
extract: layout
	signoff extract signoff/hapra.toml
	signoff extract signoff/hapra.toml $(KIT_CELLS)

# Liberty at tt and ss; prints its time in core-minutes
lib: lef extract
	tclsh char/characterise.tcl $(CORNERS) $(CELLS)

# specify delays come from build/lib/hapra_tt.lib
verilog: lib
	tclsh gen/verilog.tcl

# structural netlists and flow set-up of every block, under build/block
blocks:
	tclsh block/rca16.tcl $(BLOCKS) $(RTL) $(RTL_COMPARED)

# each routed block in its own folder under build/flow; the GDS must come from the same build/mag
route: blocks lef lib
	tclsh block/route.tcl $(ROUTED) $(RTL)

# small views for commit; CI never runs this
views: layout lef cdl lib verilog
	mkdir -p $(addprefix views/,$(VIEWS))
	cp build/cdl/*.cdl views/cdl/
	cp build/lef/*.lef views/lef/
	cp build/verilog/hapra.v views/verilog/
	cp build/lib/hapra_tt.lib build/lib/hapra_ss.lib views/lib/

# leaves are committed sources; run after editing cells/leaf/stacks.tcl
leaves:
	tclsh gen/leaf.tcl

unit:
	tclsh tests/run.tcl
	python3 -m pytest -q -p no:cacheprovider model
	mkdir -p build
	tclsh check/switch.tcl > build/switch.txt; status=$$?; grep -E '^hapra_[a-z0-9_]+: ' build/switch.txt; exit $$status

# every built cell in 224 placements on the platform's tracks, judged by OpenROAD's pin_access
access: lef
	tclsh check/access.tcl $(addprefix build/lef/,$(addsuffix .lef,$(CELLS)))

# share of each built cell's width that a vertical Metal2 wire cannot cross, from the LEF
metal2: lef
	tclsh check/metal2.tcl $(addprefix build/lef/,$(addsuffix .lef,$(CELLS)))

# each Liberty mapped by Yosys and ABC beside the kit's typical Liberty, as the flow's synthesis reads it
abc: lib
	tclsh check/abc.tcl build/lib/hapra_tt.lib build/lib/hapra_ss.lib

# error histograms of the structural netlists against the reference model
icarus: blocks
	tclsh bench/icarus.tcl $(BLOCKS)

ICARUS_ROUTED := hapra_library $(RTL)
icarus-routed:
	@status=0; for block in $(ICARUS_ROUTED); do \
		tclsh bench/icarus.tcl --dir build/icarus/routed --netlist build/flow/$$block/results/ihp-sg13g2/$$block/base/6_final.v $$block || status=1; \
	done; exit $$status

# the RTL with the flow's Kogge-Stone carry map, with and without the hook, beside add16_rtl of make
adder-hook: all
	tclsh block/route.tcl $(RTL_COMPARED)
	@$(MAKE) --no-print-directory icarus-routed ICARUS_ROUTED="$(RTL_COMPARED)"

signoff:
	signoff run signoff/hapra.toml

# 20 vectors at tt on the routed study blocks, with the second sources
study-ci:
	tclsh study/run.tcl --corners tt --vectors tt=20 --second $(STUDIED_CI)

# every block at every corner, the baselines at 200 vectors, and doc/study.rst
study: all
	tclsh block/route.tcl $(filter-out $(ROUTED),$(STUDIED))
	tclsh study/run.tcl --corners tt,ss,ff --vectors tt=200,ss=100,ff=100 --baseline 200 --fine 5 --second \
		--report doc/study.rst --command "make study" $(STUDIED)

# signoff runs beside the Icarus bench and the CI study, and its report follows theirs
test: unit all access metal2 abc
	iverilog -o build/verilog/hapra.vvp build/verilog/hapra.v
	@$(MAKE) --no-print-directory signoff > build/signoff.txt 2>&1 & signoff=$$!; status=0; \
	$(MAKE) --no-print-directory icarus icarus-routed study-ci || status=1; \
	wait $$signoff || status=1; cat build/signoff.txt; exit $$status

corners:
	@echo "make $@: not built yet (the ff Liberty comes with a later build step)"; exit 1
