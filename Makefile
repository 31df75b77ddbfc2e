PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

# cells that the generator builds so far; the rest of the library is listed in signoff/pending
CELLS := iso_and_x1 lsup_xc_x1
CORNER_CELLS := $(CELLS)

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/stilt_site.lef

.PHONY: library gds lef install unit extract corners signoff test clean

library: gds lef

gds:
	$(PYTHON) -m stilt.build $(CELLS) --out build/gds

build/lef/%.lef: build/gds/%.gds cells/%.cdl
	$(PYTHON) -m stilt.views.lef $< --cdl cells/$*.cdl -o $@

build/lef/stilt_site.lef:
	$(PYTHON) -m stilt.views.lef --site -o $@

lef: gds
	@mkdir -p build/lef
	$(MAKE) --no-print-directory $(LEF)

install:
	$(PYTHON) -m pip install --quiet klayout pytest

unit:
	$(PYTHON) -m pytest tests -q

extract: library
	signoff extract signoff/stilt.toml $(CORNER_CELLS)

corners: extract
	@for cell in $(CORNER_CELLS); do \
	  $(PYTHON) -m stilt.char.corners build/extracted/$$cell.spice --cell $$cell \
	    --run-dir build/corners/$$cell || exit 1; \
	done

signoff: library
	signoff run signoff/stilt.toml

test: library unit corners signoff

clean:
	rm -rf build
