CORNER ?= tt
GAIN ?= 7
SAMPLES ?= 30
CONFIG := signoff/molpad.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
CROSSINGS := ff_hot_low,ff_hot_high,ss_bcs,ff_wcs
STRESS_SWEEP := signoff sim benches/crossings.toml stress --corner ff,ff_hot_high -j 2 --out build/stress/sweep
STRESS_START := signoff sim benches/crossings.toml stress --corner tt,ss,ss_hot,ff_hot_low,ss_bcs,ff_wcs --at sweep=0 -j 2 --out build/stress/start
VALUES ?= build/signoff/molpad/spec/values.csv
CURVES := build/curves
GM1 ?= build/gmsweep/tt/gm1.csv
TWOTONE ?= results/twotone.csv
GAIN_CURVES := signoff sim benches/datasheet.toml gain_curves --corner tt --out $(CURVES)/gain
COMPRESSION_CURVE := signoff sim benches/datasheet.toml compression_curve --corner tt --at code=7 --out $(CURVES)/compression
TWOTONE_RUN = signoff sim benches/records.toml twotone --corner $(CORNER) --out build/twotone/$(CORNER)
GMSWEEP_RUN = signoff sim benches/records.toml gmsweep --corner $(CORNER) --out build/gmsweep/$(CORNER)
MODEL_RUN = signoff sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER)
DYNAMIC_RUN = signoff sim benches/records.toml dynamic --corner $(CORNER) --out build/dynamic/$(CORNER)

.PHONY: sim compress mc crossings stress test pytest signoff pending twotone layout plots lvs pex gmsweep model dynamic datasheet curves

# S-parameters and gain at one code, then power at 3 dBm out
sim:
	signoff sim $(CONFIG) sparams --corner $(CORNER) --at code=$(GAIN)
	signoff sim $(CONFIG) compress --corner $(CORNER) --at code=$(GAIN)

compress:
	signoff sim $(CONFIG) compress --corner $(CORNER)

# Mismatch at tt, then the same bench with no mismatch on the drawn core and on
# the schematic, so that what the layout alone costs shows apart.
mc:
	@mkdir -p results build
	signoff sim $(CONFIG) steps --corner tt --samples $(SAMPLES) --out build/mc > build/mc.txt
	signoff sim $(CONFIG) steps --corner tt --samples 0 --schematic --out build/mc_schematic > build/mc_schematic.txt
	@{ echo "# Mismatch run of the gain steps and the balance"; echo; \
	  echo "Written by make mc at commit $$(git describe --always --dirty) with these commands:"; echo; \
	  echo "    signoff sim $(CONFIG) steps --corner tt --samples $(SAMPLES)"; \
	  echo "    signoff sim $(CONFIG) steps --corner tt --samples 0 --schematic"; echo; \
	  echo "Drawn core where there is one, with $(SAMPLES) mismatch samples:"; echo; \
	  echo '```'; cat build/mc.txt; echo '```'; echo; \
	  echo "Schematic, no mismatch:"; echo; \
	  echo '```'; cat build/mc_schematic.txt; echo '```'; } > build/mc.md
	@mv build/mc.md results/mc.md
	@cat results/mc.md

# Shortest benches at the crossings of the ranges, outside CI
crossings:
	@status=0; \
	for bench in sparams compress powerup; do \
	  echo "signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) -j 2 --out build/crossings/$$bench"; \
	  signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) -j 2 --out build/crossings/$$bench || status=1; \
	done; \
	exit $$status

stress:
	rm -rf build/stress
	$(STRESS_SWEEP)
	$(STRESS_START)
	$(PYTHON) -m molpad.stress_report build/stress/sweep build/stress/start --output results/stress.md \
	  --command "$(STRESS_SWEEP)" --command "$(STRESS_START)"

# Two tones at one corner, recorded with any failed point. The commit is read
# before the run so that the record being rewritten does not mark it dirty.
twotone:
	@commit=$$(git describe --always --dirty); status=0; \
	rm -rf build/twotone/$(CORNER); \
	echo "$(TWOTONE_RUN)"; $(TWOTONE_RUN) || status=$$?; \
	$(PYTHON) -m molpad.twotone_report build/twotone/$(CORNER) --commit $$commit \
	  --command "make twotone CORNER=$(CORNER)" --command "$(TWOTONE_RUN)" \
	  --markdown results/twotone.md --csv results/twotone.csv || exit 1; \
	cat results/twotone.md; exit $$status

test: pytest layout signoff pending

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

# picture of the drawn core for the docs
plots: layout
	klayout -zz -rd gds=build/layout/output_stage.gds -rd png=doc/output_stage.png -r layout/plot.py

lvs: layout
	signoff run signoff/output_stage.toml --only drc,lvs -j 2

pex: layout
	signoff extract signoff/output_stage.toml output_stage

# Curves at tt for the datasheet, each run with its command and commit in run.txt
curves:
	rm -rf $(CURVES)
	$(MAKE) $(CURVES)/gain/run.txt $(CURVES)/compression/run.txt

$(CURVES)/gain/run.txt:
	$(MAKE) layout
	@commit=$$(git describe --always --dirty); \
	echo "$(GAIN_CURVES)"; $(GAIN_CURVES) && \
	{ echo "$(GAIN_CURVES)"; echo $$commit; } > $@

$(CURVES)/compression/run.txt:
	$(MAKE) layout
	@commit=$$(git describe --always --dirty); \
	echo "$(COMPRESSION_CURVE)"; $(COMPRESSION_CURVE) && \
	{ echo "$(COMPRESSION_CURVE)"; echo $$commit; } > $@

# from the last signoff run of signoff/molpad.toml, results/ and the curves
datasheet: $(CURVES)/gain/run.txt $(CURVES)/compression/run.txt
	$(PYTHON) -m molpad.datasheet --values $(VALUES) --curves $(CURVES) --gm1 $(GM1) --twotone $(TWOTONE) --output doc/datasheet.md

# gm1 curves, knees and beta of both stages at the corner's own bias
gmsweep:
	rm -rf build/gmsweep/$(CORNER)
	$(GMSWEEP_RUN)
	@cp build/gmsweep/$(CORNER)/spec/gmsweep/$(CORNER)/gm1.csv build/gmsweep/$(CORNER)/spec/gmsweep/$(CORNER)/gm1.png build/gmsweep/$(CORNER)/
	@tail -n +1 build/gmsweep/$(CORNER)/spec/gmsweep/$(CORNER)/command.log
	@echo "gm1 curves in build/gmsweep/$(CORNER)/gm1.csv and gm1.png"

# the model bench of CI at one corner, then its compression and IM3 against power
model:
	rm -rf build/model/$(CORNER)
	$(MODEL_RUN)
	@cat build/model/$(CORNER)/spec/model/$(CORNER)_code_$(GAIN)/model_table.txt

# where the output core parts from its swept curve, one mechanism at a time
dynamic:
	rm -rf build/dynamic/$(CORNER)
	$(DYNAMIC_RUN)
	@sed -n "/main-gate amplitude/,/DC-swept/p" build/dynamic/$(CORNER)/spec/dynamic/$(CORNER)/command.log
