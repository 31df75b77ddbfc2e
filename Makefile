PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2
export FLOW_HOME ?= /opt/orfs/flow

# cells that the generator builds so far; the rest of the library is listed in signoff/pending
CELLS := iso_and_x1 lsup_xc_x1 lsdn_x1 lsup_ccm_x1

LEF := $(CELLS:%=build/lef/%.lef) build/lef/stilt_site.lef
LIB_CORNERS := typ_1p2V_3p3V_25C slow_1p08V_3p0V_125C
comma := ,
empty :=
space := $(empty) $(empty)

# runs a recipe and prints its time, which the CI log collects per stage
timed = s=$$(date +%s); $(2); r=$$?; echo "== stage $(1) took $$(( $$(date +%s) - s )) s"; exit $$r

.PHONY: library gds lef install unit wells extract corners char views signoff fidelity fidelity-six rules-doc test clean \
	block block-wells

library: install
	@$(MAKE) --no-print-directory gds lef

install:
	@$(call timed,install,$(PYTHON) -m pip install --quiet --disable-pip-version-check klayout pytest)

gds:
	@rm -f $(CELLS:%=build/lef/%.lef)
	@$(call timed,generate,$(PYTHON) -m stilt.build $(CELLS) --out build/gds)

build/lef/%.lef: build/gds/%.gds cells/%.cdl
	$(PYTHON) -m stilt.views.lef $< --cdl cells/$*.cdl -o $@

build/lef/stilt_site.lef:
	$(PYTHON) -m stilt.views.lef --site -o $@

lef: gds
	@mkdir -p build/lef
	@$(call timed,lef,$(MAKE) --no-print-directory $(LEF))

unit:
	@$(call timed,unit,$(PYTHON) -m pytest tests -q --ignore=tests/after_block)

# cases that edit copies of the routed block's outputs
.PHONY: block-cases
block-cases:
	@$(call timed,block-cases,$(PYTHON) -m pytest tests/after_block -q)

wells:
	@$(call timed,wells,$(PYTHON) -m stilt.wells $(CELLS:%=build/gds/%.gds))

extract:
	@$(call timed,extract,signoff extract signoff/stilt.toml $(CELLS))

corners: extract
	@$(call timed,corners,for cell in $(CELLS); do \
	  $(PYTHON) -m stilt.char.corners build/extracted/$$cell.spice --cell $$cell \
	    --run-dir build/corners/$$cell || exit 1; done)

# Liberty tables of the extracted cells at both corners, then the Liberty and Verilog views
char: extract
	@$(call timed,char,for corner in typ slow; do \
	  $(PYTHON) -m stilt.char.liberty --corner $$corner --cells $(subst $(space),$(comma),$(CELLS)) \
	    --netlists build/extracted --out build/char || exit 1; done)

views: char
	@mkdir -p build/lib build/verilog
	@$(call timed,views,for corner in $(LIB_CORNERS); do \
	  $(PYTHON) -m stilt.views.liberty build/char/$$corner.json --cells cells/library.toml --lef-dir lef \
	    -o build/lib/stilt_$$corner.lib || exit 1; done && \
	  $(PYTHON) -m stilt.views.verilog --cells cells/library.toml --lib build/lib/stilt_typ_1p2V_3p3V_25C.lib \
	    -o build/verilog $(CELLS))

# every swept rule entry raised on its own; writes its table into doc/rules.rst
fidelity: install
	@$(call timed,fidelity,$(PYTHON) -m stilt.fidelity --doc doc/rules.rst)

fidelity-six:
	@$(call timed,fidelity-six,$(PYTHON) -m stilt.fidelity --six --out build/fidelity-six)

rules-doc:
	$(PYTHON) -m stilt.rules --table doc/rules.rst

# the routed block: the fixed instances, a clean ORFS run, then its results kept in build/block and judged
BLOCK_WORK := $(CURDIR)/build/block-work
BLOCK_FIXED := build/block-place/fixed_cells.tcl
# centres of the first VDD and VSS TopMetal1 stripes of block/pdn.tcl in the block's core
BLOCK_STRIPES := VDD=77.32 VSS=39.52

block:
	@rm -rf build/block-work build/block build/block-place
	@mkdir -p build/block-work
	@$(call timed,block-place,$(PYTHON) -m stilt.block.place $(CELLS) --gds-dir build/gds \
	  --netlist block/stilt_block.v --config block/config.mk $(BLOCK_STRIPES:%=--stripe %) -o $(BLOCK_FIXED))
	@$(call timed,block,$(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	  WORK_HOME=$(BLOCK_WORK) > $(BLOCK_WORK)/flow.log 2>&1; \
	  $(PYTHON) -m stilt.block.judge $(CELLS) --work $(BLOCK_WORK) --out build/block --fixed $(BLOCK_FIXED) --flow-status $$?)

block-wells:
	@$(call timed,block-wells,$(PYTHON) -m stilt.wells build/block/6_final.gds)

# every built cell: no Metal2 or Metal3 within M2.b of a rail, nothing above Metal3
.PHONY: rail-bands
rail-bands:
	@$(call timed,rail-bands,$(PYTHON) -m stilt.railbands $(CELLS:%=build/gds/%.gds))

signoff:
	@$(call timed,signoff,signoff run signoff/stilt.toml)

test: library
	@$(MAKE) --no-print-directory unit wells corners views fidelity-six pin-access block block-cases block-wells block-sta rail-bands signoff

# the routed block from make block, timed at both Liberty corners into block/timing.rst
.PHONY: block-sta
block-sta:
	@$(call timed,block-sta,$(PYTHON) -m stilt.block.sta --netlist build/block/6_final.v \
	  --sdc build/block/6_final.sdc --spef build/block/6_final.spef --run-dir build/block-sta \
	  --cells $(CELLS) --report block/timing.rst)

# detailed-router pin access of every cell in R0, MX, MY and R180 on the block's rows and tracks
.PHONY: pin-access
pin-access:
	@$(call timed,pin-access,$(PYTHON) -m stilt.block.pinaccess $(CELLS) --lef-dir build/lef \
	  --config block/config.mk --tracks block/tracks.tcl --flow-home=$(FLOW_HOME) --out build/pin-access)

clean:
	rm -rf build
