# Laurel-Balance build and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
LIBERTY := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
PYTHON ?= python3
CONFIG := signoff/laurel.toml
RUN_FOLDER := build/signoff/$(basename $(notdir $(CONFIG)))
DRAWN := ota sw_array level_shifter level_shifter_low pad_driver sw_driver \
	sw_inv sw_nand2 sw_nand3 sw_nand4 sw_nor2 sw_aoi21 sw_sense clock_timer
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
GATES := sw_nand2 sw_nand3 sw_nand4 sw_nor2 sw_aoi21 sw_sense

SCHEMATIC_CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
SPICE_CELLS := $(basename $(notdir $(wildcard cells/*.spice)))
NETLISTS := $(SCHEMATIC_CELLS:%=build/cells/%.spice) $(SPICE_CELLS:%=build/cells/%.spice)

.PHONY: all netlists phasegen saves layout pictures loop crossings outside flow test check check-loop check-cells plots datasheet clean
all: netlists phasegen saves layout

netlists: $(NETLISTS)

phasegen: build/cells/phasegen.spice build/cells/phasegen_digital.spice

# Netlist one leaf cell; xschem writes the top level with its .subckt lines commented out
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells build/xschem-home/.xschem
	HOME=$(abspath build/xschem-home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set undo_type memory' -o $(abspath build/cells) -N $*.raw.spice $<
	sed 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' build/cells/$*.raw.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ has no .subckt $*"; exit 1; }

# List the nets of the IP that the transient benches save
saves: build/saves.spice

build/saves.spice: $(NETLISTS) build/cells/phasegen.spice spice/switches.spice spice/laurel.spice build/cells/phasegen_digital.spice scripts/figures.py
	$(PYTHON) scripts/figures.py saves $(NETLISTS) build/cells/phasegen.spice > $@

# Draw a leaf cell with its Magic script
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null

# Variants that run the script of their base cell
build/layout/level_shifter_low.gds: layout/level_shifter.tcl
build/layout/sw_driver.gds: layout/pad_driver.tcl
$(GATES:%=build/layout/%.gds): layout/sw_inv.tcl

# Draw the committed pictures of the layouts
pictures: $(DRAWN:%=doc/img/%_layout.png)

doc/img/%_layout.png: build/layout/%.gds layout/picture.py
	$(PYTHON) layout/picture.py $< $@

# Copy a hand-written leaf cell
build/cells/%.spice: cells/%.spice
	@mkdir -p build/cells
	cp $< $@

# Synthesise the phase generator and write it as kit cells in SPICE
build/phasegen/phasegen.json: logic/phasegen.sv logic/synth.tcl
	@mkdir -p build/phasegen
	LIBERTY=$(LIBERTY) TMPDIR=/tmp yosys -q -l build/phasegen/synth.log -c logic/synth.tcl

build/cells/phasegen.spice: build/phasegen/phasegen.json scripts/logic_spice.py
	@mkdir -p build/cells
	$(PYTHON) scripts/logic_spice.py $< $(CELL_SPICE) --top phasegen -o $@
	@cat build/phasegen/stat.txt | grep -E 'cells|sg13g2_'

# Write the same gates as XSPICE digital gates for the static benches
build/cells/phasegen_digital.spice: build/cells/phasegen.spice scripts/logic_xspice.py
	$(PYTHON) scripts/logic_xspice.py $< --top phasegen --name phasegen_digital -o $@

# Place, route and time the phase generator with the stock OpenROAD flow
flow: phasegen
	sh scripts/phasegen_flow.sh

# Run the loop at the typical corner
loop: all
	signoff sim $(CONFIG) loop --corner tt

# Run each block's shortest bench and the loop at the crossings of the ranges,
# outside CI (Runs outside CI)
crossings: all
	signoff run runs/crossings.toml

# Run the benches that no row uses, each at its corners, outside CI (Runs
# outside CI); make -j runs them side by side, one folder each
OUTSIDE := freeze/ss_hot freeze/ff_cold hold/ss_hot hold/ff_cold residue/ss_hot \
	stiction/tt stiction/ss_cold stiction/ss_hot stiction/ff_cold \
	sequencing/tt sequencing/ss_cold sequencing/ss_hot sequencing/ff_cold \
	release/tt release/ss_hot release/ff_cold pad_skew/tt

outside: $(OUTSIDE:%=build/outside/%.log)

build/outside/%.log: all
	@mkdir -p $(@D)
	signoff sim $(CONFIG) $(*D) --corner $(*F) --out build/outside/$(*D).$(*F) > $@ 2>&1 || { tail -n 5 $@; exit 1; }
	@grep -E '^$(*D) $(*F):' $@

test:
	$(PYTHON) -m pytest -q tests

# Build, test and sign off
# The commit goes into the run folder after the run, which empties the folder
# first. The plots name the run by it.
# The cell configurations run beside the whole loop, each into a log that is
# printed once it ends, so they fill the cores that the longest loop benches
# leave idle.
check: all test
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	$(MAKE) --no-print-directory -j2 check-loop check-cells

check-loop:
	signoff run $(CONFIG)
	git rev-parse --short=12 HEAD > $(RUN_FOLDER)/commit || { rm -f $(RUN_FOLDER)/commit; echo "note: no commit for $(RUN_FOLDER)"; }

check-cells:
	@mkdir -p build/cells-signoff
	@for cell in $(DRAWN); do \
		signoff run signoff/$$cell.toml > build/cells-signoff/$$cell.log 2>&1; status=$$?; \
		echo "== signoff/$$cell.toml"; cat build/cells-signoff/$$cell.log; \
		[ $$status = 0 ] || exit 1; \
	done

# Draw the datasheet plots from a whole run
RUN ?= $(RUN_FOLDER)
plots:
	$(PYTHON) scripts/plots.py $(RUN) --out doc/img $(if $(RUN_NAME),--run-name "$(RUN_NAME)")

# Write the datasheet's plots and results table from a whole run
datasheet: plots
	$(PYTHON) scripts/results_table.py $(RUN) --document doc/datasheet.md

clean:
	rm -rf build
