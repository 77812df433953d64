CORNER ?= tt
GAIN ?= 7
SAMPLES ?= 30
CONFIG := signoff/molpad.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: sim compress mc test pytest signoff pending twotone layout lvs pex gmsweep model datasheet

# S-parameters and gain at one code, then power at 3 dBm out
sim:
	signoff sim $(CONFIG) sparams --corner $(CORNER) --at code=$(GAIN)
	signoff sim $(CONFIG) compress --corner $(CORNER) --at code=$(GAIN)

compress:
	signoff sim $(CONFIG) compress --corner $(CORNER)

mc:
	signoff sim $(CONFIG) steps --corner tt --samples $(SAMPLES)

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config || exit 1; \
	  echo "$$config took $$(( $$(date +%s) - start )) s"; \
	done

pending:
	@echo "signoff/pending, what is not met yet:"
	@cat signoff/pending

# output core in Magic, from an empty folder each time
layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../layout/output_stage.tcl > magic.log 2>&1
	klayout -zz -rd gds=build/layout/output_stage.gds -rd png=build/layout/output_stage.png -r layout/plot.py
	cp build/layout/output_stage.png doc/output_stage.png

lvs: layout
	signoff run signoff/output_stage.toml --only drc,lvs -j 2

pex: layout
	signoff extract signoff/output_stage.toml output_stage

twotone gmsweep model datasheet:
	@echo "make $@: not built yet, see signoff/pending"; exit 1
