SHELL := /bin/bash
CORNER ?= tt
GAIN ?= 7
JOBS ?= 4
SAMPLES ?= 30
CONFIG := signoff/molpad.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
CROSSINGS := ff_hot_low,ff_hot_high,ss_bcs,ff_wcs
SIM_OUT = build/sim/$(CORNER)_code_$(GAIN)
STRESS_RUN = signoff sim benches/crossings.toml stress --corner $(STRESS_CORNERS) -j $(JOBS) --out build/stress/sweep
VALUES ?= build/signoff/molpad/spec/values.csv
CORE_REPORT ?= build/signoff/output_stage/report.json
CURVES := build/curves
GM1 ?= build/gmsweep/tt/gm1.csv
TWOTONE ?= results/twotone.csv
GAIN_CURVES := signoff sim benches/datasheet.toml gain_curves --corner tt --out $(CURVES)/gain
COMPRESSION_CURVE := signoff sim benches/datasheet.toml compression_curve --corner tt --at code=7 --out $(CURVES)/compression
TWOTONE_JOBS ?= 2
TWOTONE_WORKERS ?= 3
TWOTONE_RUN = TWOTONE_WORKERS=$(TWOTONE_WORKERS) signoff sim benches/records.toml twotone --corner $(TWOTONE_CORNERS) -j $(TWOTONE_JOBS) --out $(TWOTONE_OUT)
MC_CORNERS := ss,ss_hot
MC_RUN = signoff sim $(CONFIG) model compress --corner $(MC_CORNERS) --at code=7 --samples $(SAMPLES) -j $(JOBS) --out build/mc_ds
GMSWEEP_RUN = signoff sim benches/records.toml gmsweep --corner $(CORNER) --out build/gmsweep/$(CORNER)
MODEL_RUN = signoff sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER)
DYNAMIC_RUN = signoff sim benches/records.toml dynamic --corner $(CORNER) --out build/dynamic/$(CORNER)

.PHONY: sim compress mc crossings stress test pytest signoff pending twotone layout plots lvs pex gmsweep model dynamic datasheet curves

# Argument checks
# They run while make reads this file, so a bad GAIN or CORNER stops make
# before any layout is drawn or any folder is emptied.
GOALS := $(or $(MAKECMDGOALS),sim)

ifneq ($(filter sim,$(GOALS)),)
  ifneq ($(words $(GAIN)):$(filter 0 1 2 3 4 5 6 7,$(GAIN)),1:$(strip $(GAIN)))
    $(error GAIN=$(GAIN) is not a gain code, which is an integer from 0 to 7)
  endif
endif

ifneq ($(filter sim compress twotone gmsweep model dynamic,$(GOALS)),)
  corner_check := $(shell $(PYTHON) -m molpad.configuration $(CONFIG) --check '$(CORNER)' 2>&1)
  ifneq ($(.SHELLSTATUS),0)
    $(error $(corner_check))
  endif
endif

# make twotone runs every corner and writes the record in results/. CORNER=X
# given to make runs that corner alone and writes build/twotone/X/twotone.md
# and .csv, so one corner never replaces the record of all of them. A corner
# holds TWOTONE_WORKERS two-tone runs and the model's run beside them.
ifneq ($(filter twotone,$(GOALS)),)
  ifneq ($(filter command line environment,$(origin CORNER)),)
    TWOTONE_CORNERS := $(CORNER)
    TWOTONE_OUT := build/twotone/$(CORNER)
    TWOTONE_RECORD := build/twotone/$(CORNER)/twotone
    TWOTONE_MAKE := make twotone CORNER=$(CORNER)
  else
    TWOTONE_CORNERS := $(shell $(PYTHON) -m molpad.configuration $(CONFIG) 2>&1)
    ifneq ($(.SHELLSTATUS),0)
      $(error $(TWOTONE_CORNERS))
    endif
    ifneq ($(strip $(TWOTONE_TARGETS)),)
      $(error TWOTONE_TARGETS cuts the points for a trial, so it goes with CORNER=X and never into results/)
    endif
    TWOTONE_OUT := build/twotone/all
    TWOTONE_RECORD := results/twotone
    TWOTONE_MAKE := make twotone
  endif
  ifneq ($(shell [ $$(( ($(TWOTONE_WORKERS) + 1) * $(TWOTONE_JOBS) )) -le 8 ] 2>/dev/null && echo ok),ok)
    $(error TWOTONE_JOBS=$(TWOTONE_JOBS) corners of TWOTONE_WORKERS=$(TWOTONE_WORKERS) points and the model would run more than 8 ngspice processes)
  endif
endif

ifneq ($(filter stress,$(GOALS)),)
  STRESS_CORNERS := $(shell $(PYTHON) -m molpad.configuration benches/crossings.toml 2>&1)
  ifneq ($(.SHELLSTATUS),0)
    $(error $(STRESS_CORNERS))
  endif
endif

# S-parameters and gain at one code, then power at 3 dBm out. signoff sim
# judges every row at the code given, so below code 7 a code-7 row reads
# missed. molpad.sim_status passes such a miss and nothing else, and a bench
# that did not run still fails.
sim: layout
	@rm -rf $(SIM_OUT) && mkdir -p $(SIM_OUT)
	@set -o pipefail; \
	for bench in sparams compress; do \
	  [ $(GAIN) -eq 7 ] || $(PYTHON) -m molpad.sim_status --bench $$bench --code $(GAIN) --explain || exit 1; \
	  command="signoff sim $(CONFIG) $$bench --corner $(CORNER) --at code=$(GAIN) --out $(SIM_OUT)/$$bench"; \
	  echo "$$command"; \
	  $$command 2>&1 | tee $(SIM_OUT)/$$bench.txt; status=$$?; \
	  if [ $$status -ne 0 ]; then \
	    [ $(GAIN) -lt 7 ] || exit $$status; \
	    $(PYTHON) -m molpad.sim_status $(SIM_OUT)/$$bench.txt --bench $$bench --code $(GAIN) --status $$status || exit 1; \
	  fi; \
	done

compress: layout
	signoff sim $(CONFIG) compress --corner $(CORNER)

# Mismatch at tt, then the same bench with no mismatch on the drawn core and on
# the schematic, so that what the layout alone costs shows apart. Then the model
# and compress at ss and ss_hot, whose run holds the nominal figures beside the
# samples. The commit is read before any run.
mc: layout
	@mkdir -p results build
	@commit=$$(git describe --always --dirty); \
	echo "signoff sim $(CONFIG) steps --corner tt --samples $(SAMPLES)"; \
	signoff sim $(CONFIG) steps --corner tt --samples $(SAMPLES) --out build/mc > build/mc.txt || exit 1; \
	echo "signoff sim $(CONFIG) steps --corner tt --samples 0 --schematic"; \
	signoff sim $(CONFIG) steps --corner tt --samples 0 --schematic --out build/mc_schematic > build/mc_schematic.txt || exit 1; \
	{ echo "# Mismatch run of the gain steps and the balance"; echo; \
	  echo "Written by make mc at commit $$commit with these commands:"; echo; \
	  echo "    signoff sim $(CONFIG) steps --corner tt --samples $(SAMPLES)"; \
	  echo "    signoff sim $(CONFIG) steps --corner tt --samples 0 --schematic"; echo; \
	  echo "Drawn core where there is one, with $(SAMPLES) mismatch samples:"; echo; \
	  echo '```'; cat build/mc.txt; echo '```'; echo; \
	  echo "Schematic, no mismatch:"; echo; \
	  echo '```'; cat build/mc_schematic.txt; echo '```'; } > build/mc.md; \
	echo "$(MC_RUN)"; status=0; report=0; \
	$(MC_RUN) > build/mc_ds.txt 2>&1 || status=$$?; \
	$(PYTHON) -m molpad.mc_report build/mc_ds --corners $(MC_CORNERS) --samples $(SAMPLES) --commit $$commit \
	  --command "$(MC_RUN)" --status $$status --printed build/mc_ds.txt >> build/mc.md || report=$$?; \
	if [ $$report -eq 1 ]; then echo "make mc: results/mc.md was left as it was"; exit 1; fi; \
	mv build/mc.md results/mc.md; \
	cat results/mc.md; \
	if [ $$report -ne 0 ]; then echo "make mc: results/mc.md lists the runs that failed, with their reasons"; exit 1; fi

# Shortest benches at the crossings of the ranges, outside CI
crossings: layout
	@status=0; \
	for bench in sparams compress powerup; do \
	  echo "signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) -j $(JOBS) --out build/crossings/$$bench"; \
	  signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) -j $(JOBS) --out build/crossings/$$bench || status=1; \
	done; \
	exit $$status

# Every corner and crossing swept from 3 dBm to 1 dB compression, outside CI
stress: layout
	rm -rf build/stress
	$(STRESS_RUN)
	$(PYTHON) -m molpad.stress_report build/stress/sweep --output results/stress.md --command "$(STRESS_RUN)"

# Two tones at every corner, or at CORNER=X alone, recorded with any failed
# point or corner. The commit is read before the run so that the record being
# rewritten does not mark it dirty.
twotone: layout
	@commit=$$(git describe --always --dirty); status=0; report=0; \
	rm -rf $(TWOTONE_OUT); \
	echo "$(TWOTONE_RUN)"; $(TWOTONE_RUN) || status=$$?; \
	$(PYTHON) -m molpad.twotone_report $(TWOTONE_OUT) --corners $(TWOTONE_CORNERS) --commit $$commit \
	  --command "$(TWOTONE_MAKE)" --command "$(TWOTONE_RUN)" \
	  --markdown $(TWOTONE_RECORD).md --csv $(TWOTONE_RECORD).csv || report=$$?; \
	if [ $$report -eq 1 ]; then exit 1; fi; \
	cat $(TWOTONE_RECORD).md; \
	if [ $$status -ne 0 ] || [ $$report -ne 0 ]; then \
	  echo "make twotone: signoff sim exited $$status, and $(TWOTONE_RECORD).md gives each failed point and corner with its reason"; \
	  exit 1; \
	fi

test: pytest layout signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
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
	@test -s build/layout/output_stage.gds || { echo "make layout: Magic wrote no output_stage.gds; see build/layout/magic.log"; exit 1; }

# picture of the drawn core for the docs
plots: layout
	klayout -zz -rd gds=build/layout/output_stage.gds -rd png=doc/output_stage.png -r layout/plot.py

lvs: layout
	signoff run signoff/output_stage.toml --only drc,lvs -j 2

pex: layout
	signoff extract signoff/output_stage.toml output_stage

# Curves at tt for the datasheet, each run with its command and commit in run.txt
define curve_run
@commit=$$(git describe --always --dirty); \
echo "$(1)"; $(1) && \
{ echo "$(1)"; echo $$commit; } > $(2)
endef

curves: layout
	rm -rf $(CURVES)
	$(call curve_run,$(GAIN_CURVES),$(CURVES)/gain/run.txt)
	$(call curve_run,$(COMPRESSION_CURVE),$(CURVES)/compression/run.txt)

$(CURVES)/gain/run.txt: | layout
	$(call curve_run,$(GAIN_CURVES),$@)

$(CURVES)/compression/run.txt: | layout
	$(call curve_run,$(COMPRESSION_CURVE),$@)

# from the last signoff runs of both configurations, results/ and the curves
datasheet: $(CURVES)/gain/run.txt $(CURVES)/compression/run.txt
	$(PYTHON) -m molpad.datasheet --values $(VALUES) --core-report $(CORE_REPORT) --curves $(CURVES) --gm1 $(GM1) \
	  --twotone $(TWOTONE) --output doc/datasheet.md

# gm1 curves, knees and beta of both stages at the corner's own bias
gmsweep: layout
	rm -rf build/gmsweep/$(CORNER)
	$(GMSWEEP_RUN)
	@cp build/gmsweep/$(CORNER)/spec/gmsweep/$(CORNER)/gm1.csv build/gmsweep/$(CORNER)/spec/gmsweep/$(CORNER)/gm1.png build/gmsweep/$(CORNER)/
	@tail -n +1 build/gmsweep/$(CORNER)/spec/gmsweep/$(CORNER)/command.log
	@echo "gm1 curves in build/gmsweep/$(CORNER)/gm1.csv and gm1.png"

# the model bench of CI at one corner (its rows hold at code 7), then its
# compression and IM3 against power
model: layout
	rm -rf build/model/$(CORNER)
	$(MODEL_RUN)
	@cat build/model/$(CORNER)/spec/model/$(CORNER)_code_7/model_table.txt

# where the output core parts from its swept curve, one mechanism at a time
dynamic: layout
	rm -rf build/dynamic/$(CORNER)
	$(DYNAMIC_RUN)
	@sed -n "/main-gate amplitude/,/DC-swept/p" build/dynamic/$(CORNER)/spec/dynamic/$(CORNER)/command.log
