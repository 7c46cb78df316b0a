PYTHON ?= python3
DESIGN ?= designs/wurx_lpf.toml
SIZING = $(DESIGN:.toml=.sizing.toml)
BOXTUNE = $(PYTHON) -m boxtune.cli

.PHONY: all kit size netlist benches layout rebuilt test signoff

all: kit size netlist benches layout

kit:
	$(BOXTUNE) kit $(DESIGN) -o kit/sky130.toml --jobs 2

size:
	$(BOXTUNE) size $(DESIGN)

netlist:
	$(BOXTUNE) netlist $(SIZING)

benches:
	$(BOXTUNE) benches $(SIZING)

layout:
	$(BOXTUNE) layout $(SIZING)

# fresh copies of the committed generated views, for the sign-off's rebuilt check
rebuilt:
	$(BOXTUNE) kit $(DESIGN) -o build/rebuilt/sky130.toml --jobs 2
	$(BOXTUNE) size $(DESIGN) -o build/rebuilt/wurx_lpf.sizing.toml

test:
	$(PYTHON) -m pytest -q

signoff: netlist benches layout
	signoff run signoff/biquad.toml
	signoff run signoff/baseband.toml
